DAC driver settling, c13 driver into its capacitor pair

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref vref_src 0 {vref}
rref vref_src vref_d 10

* controls, enabled throughout; the bit rises at 100 ns and falls at 400 ns
ven en_src 0 {vdd}
ren en_src en 50
vin in_src 0 pwl(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0)
rin in_src in 50

xdut in en bp_p bp_n vref_d vdd 0 dacdrv fingers=8

* the array as load, the other bottom plates held low by their drivers
xarray top_p top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 bp_p 0 0 0 0 0 0 0 0 0 0 0 0 0 bp_n 0 cdac
.ic v(top_p)=0.5 v(top_n)=0.5

* distance from the final value: vref when high, vss when low
berr_p_high err_p_high 0 v=abs(v(bp_p)-v(vref_d))
berr_p_low err_p_low 0 v=abs(v(bp_p))
berr_n_high err_n_high 0 v=abs(v(bp_n)-v(vref_d))
berr_n_low err_n_low 0 v=abs(v(bp_n))

.save v(in_src) v(bp_p) v(bp_n) v(err_p_high) v(err_p_low) v(err_n_high) v(err_n_low) i(vsup) i(vref)
.tran 0.05n 700n

* last entry into the 0.5 mV band after each edge
.meas tran t_edge_rise when v(in_src)=0.5 rise=1
.meas tran t_edge_fall when v(in_src)=0.5 fall=1
.meas tran t_p_high when v(err_p_high)=0.0005 fall=last from=100n to=399n
.meas tran t_n_low when v(err_n_low)=0.0005 fall=last from=100n to=399n
.meas tran t_p_low when v(err_p_low)=0.0005 fall=last from=400n to=700n
.meas tran t_n_high when v(err_n_high)=0.0005 fall=last from=400n to=700n
.meas tran settle_rise_ns param='(max(t_p_high,t_n_low)-t_edge_rise)*1e9'
.meas tran settle_fall_ns param='(max(t_p_low,t_n_high)-t_edge_fall)*1e9'
.meas tran settle_ns param='max(settle_rise_ns,settle_fall_ns)'

* still inside the band at the end of each half
.meas tran end_err_high find v(err_p_high) at=395n
.meas tran end_err_low find v(err_p_low) at=695n
.meas tran end_error_mv param='max(end_err_high,end_err_low)*1e3'

* static current, output held
.meas tran i_vdd_high avg i(vsup) from=300n to=390n
.meas tran i_vref_high avg i(vref) from=300n to=390n
.meas tran i_vdd_low avg i(vsup) from=600n to=690n
.meas tran i_vref_low avg i(vref) from=600n to=690n
.meas tran dacdrv_vdd_na param='-min(i_vdd_high,i_vdd_low)*1e9'
.meas tran dacdrv_vref_na param='-min(i_vref_high,i_vref_low)*1e9'
.end
