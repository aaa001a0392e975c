DAC driver settling, c13 driver into its capacitor pair, and its turn-on and turn-off with the bit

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

* the shared enable, loaded by the thirteen other drivers as the array sizes them, with their bits low and small plates
xden en en_int enb_int vdd 0 dacdrv_enable
xdut in en_int enb_int bp_p bp_n vref_d vdd 0 dacdrv fingers=8
xload1 0 en_int enb_int lp1 ln1 vref_d vdd 0 dacdrv fingers=4
xload2 0 en_int enb_int lp2 ln2 vref_d vdd 0 dacdrv fingers=2
xload3 0 en_int enb_int lp3 ln3 vref_d vdd 0 dacdrv fingers=1
xload4 0 en_int enb_int lp4 ln4 vref_d vdd 0 dacdrv fingers=1
xload5 0 en_int enb_int lp5 ln5 vref_d vdd 0 dacdrv fingers=1
xload6 0 en_int enb_int lp6 ln6 vref_d vdd 0 dacdrv fingers=1
xload7 0 en_int enb_int lp7 ln7 vref_d vdd 0 dacdrv fingers=1
xload8 0 en_int enb_int lp8 ln8 vref_d vdd 0 dacdrv fingers=1
xload9 0 en_int enb_int lp9 ln9 vref_d vdd 0 dacdrv fingers=1
xload10 0 en_int enb_int lp10 ln10 vref_d vdd 0 dacdrv fingers=1
xload11 0 en_int enb_int lp11 ln11 vref_d vdd 0 dacdrv fingers=1
xload12 0 en_int enb_int lp12 ln12 vref_d vdd 0 dacdrv fingers=1
xload13 0 en_int enb_int lp13 ln13 vref_d vdd 0 dacdrv fingers=1

* the array as load, the other bottom plates held low by their drivers
xarray top_p top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 bp_p 0 0 0 0 0 0 0 0 0 0 0 0 0 bp_n 0 cdac
.ic v(top_p)=0.5 v(top_n)=0.5

* second c13 driver, en and the bit rising together at 100 ns and falling together at 400 ns
* Its plates start released at 0.5 V, so any move of bp_n2 up or of bp_p2 down is the driver pulling the
* wrong way. The other plates of its array stay low.
ven2 en2_src 0 pwl(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0)
ren2 en2_src en2 50
rin2 in_src in2 50
* own supplies, so the static current below stays that of the first driver
vsup2 vdd2 0 {vdd}
vref2 vref2_src 0 {vref}
rref2 vref2_src vref2 10
xden2 en2 en_int2 enb_int2 vdd2 0 dacdrv_enable
xrace in2 en_int2 enb_int2 bp_p2 bp_n2 vref2 vdd2 0 dacdrv fingers=8
xload2_1 0 en_int2 enb_int2 mp1 mn1 vref2 vdd2 0 dacdrv fingers=4
xload2_2 0 en_int2 enb_int2 mp2 mn2 vref2 vdd2 0 dacdrv fingers=2
xload2_3 0 en_int2 enb_int2 mp3 mn3 vref2 vdd2 0 dacdrv fingers=1
xload2_4 0 en_int2 enb_int2 mp4 mn4 vref2 vdd2 0 dacdrv fingers=1
xload2_5 0 en_int2 enb_int2 mp5 mn5 vref2 vdd2 0 dacdrv fingers=1
xload2_6 0 en_int2 enb_int2 mp6 mn6 vref2 vdd2 0 dacdrv fingers=1
xload2_7 0 en_int2 enb_int2 mp7 mn7 vref2 vdd2 0 dacdrv fingers=1
xload2_8 0 en_int2 enb_int2 mp8 mn8 vref2 vdd2 0 dacdrv fingers=1
xload2_9 0 en_int2 enb_int2 mp9 mn9 vref2 vdd2 0 dacdrv fingers=1
xload2_10 0 en_int2 enb_int2 mp10 mn10 vref2 vdd2 0 dacdrv fingers=1
xload2_11 0 en_int2 enb_int2 mp11 mn11 vref2 vdd2 0 dacdrv fingers=1
xload2_12 0 en_int2 enb_int2 mp12 mn12 vref2 vdd2 0 dacdrv fingers=1
xload2_13 0 en_int2 enb_int2 mp13 mn13 vref2 vdd2 0 dacdrv fingers=1
* plates of the load drivers, 10 fF each
clp1 lp1 0 10f
cln1 ln1 0 10f
clp2 lp2 0 10f
cln2 ln2 0 10f
clp3 lp3 0 10f
cln3 ln3 0 10f
clp4 lp4 0 10f
cln4 ln4 0 10f
clp5 lp5 0 10f
cln5 ln5 0 10f
clp6 lp6 0 10f
cln6 ln6 0 10f
clp7 lp7 0 10f
cln7 ln7 0 10f
clp8 lp8 0 10f
cln8 ln8 0 10f
clp9 lp9 0 10f
cln9 ln9 0 10f
clp10 lp10 0 10f
cln10 ln10 0 10f
clp11 lp11 0 10f
cln11 ln11 0 10f
clp12 lp12 0 10f
cln12 ln12 0 10f
clp13 lp13 0 10f
cln13 ln13 0 10f
cmp1 mp1 0 10f
cmn1 mn1 0 10f
cmp2 mp2 0 10f
cmn2 mn2 0 10f
cmp3 mp3 0 10f
cmn3 mn3 0 10f
cmp4 mp4 0 10f
cmn4 mn4 0 10f
cmp5 mp5 0 10f
cmn5 mn5 0 10f
cmp6 mp6 0 10f
cmn6 mn6 0 10f
cmp7 mp7 0 10f
cmn7 mn7 0 10f
cmp8 mp8 0 10f
cmn8 mn8 0 10f
cmp9 mp9 0 10f
cmn9 mn9 0 10f
cmp10 mp10 0 10f
cmn10 mn10 0 10f
cmp11 mp11 0 10f
cmn11 mn11 0 10f
cmp12 mp12 0 10f
cmn12 mn12 0 10f
cmp13 mp13 0 10f
cmn13 mn13 0 10f
xarray2 top_p2 top_n2 0 0 0 0 0 0 0 0 0 0 0 0 0 bp_p2 0 0 0 0 0 0 0 0 0 0 0 0 0 bp_n2 0 cdac
.ic v(top_p2)=0.5 v(top_n2)=0.5 v(bp_p2)=0.5 v(bp_n2)=0.5

* distance from the final value: vref when high, vss when low
berr_p_high err_p_high 0 v=abs(v(bp_p)-v(vref_d))
berr_p_low err_p_low 0 v=abs(v(bp_p))
berr_n_high err_n_high 0 v=abs(v(bp_n)-v(vref_d))
berr_n_low err_n_low 0 v=abs(v(bp_n))

bhalf2 half2 0 v=v(vdd2)/2

.save v(xrace.bit_delay) v(xden2.en_delay) v(xden2.enb_delay) v(in_src) v(bp_p) v(bp_n) v(bp_p2) v(bp_n2) v(half2) v(xrace.bit) v(xrace.bitb) v(en_int2) v(enb_int2) v(err_p_high) v(err_p_low) v(err_n_high) v(err_n_low) i(vsup) i(vref)
.tran 0.05n 700n

* delay stages against the rails
.meas tran bit_delay_max max v(xrace.bit_delay)
.meas tran bit_delay_min min v(xrace.bit_delay)
.meas tran en_delay_max max v(xden2.en_delay)
.meas tran en_delay_min min v(xden2.en_delay)
.meas tran enb_delay_max max v(xden2.enb_delay)
.meas tran enb_delay_min min v(xden2.enb_delay)
.meas tran delay_excess_mv param='max(max(max(bit_delay_max,en_delay_max),enb_delay_max)-vdd,-min(min(bit_delay_min,en_delay_min),enb_delay_min))*1e3'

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

* wrong-way pull at turn-on, from 0.5 V, and at turn-off, from the driven level
.meas tran on_p_min min v(bp_p2) from=99n to=110n
.meas tran on_n_max max v(bp_n2) from=99n to=110n
.meas tran wrong_way_on_mv param='max(0.5-on_p_min,on_n_max-0.5)*1e3'
.meas tran off_p_held find v(bp_p2) at=399n
.meas tran off_p_min min v(bp_p2) from=399n to=410n
.meas tran off_n_max max v(bp_n2) from=399n to=410n
.meas tran wrong_way_off_mv param='max(off_p_held-off_p_min,off_n_max)*1e3'

* order inside the driver: enable after the bit at turn-on, before it at turn-off
.meas tran t_on_bit when v(xrace.bit)=v(half2) rise=1
.meas tran t_on_bitb when v(xrace.bitb)=v(half2) fall=1
.meas tran t_on_en when v(en_int2)=v(half2) rise=1
.meas tran t_on_enb when v(enb_int2)=v(half2) fall=1
.meas tran enable_after_bit_ns param='(min(t_on_en,t_on_enb)-max(t_on_bit,t_on_bitb))*1e9'
.meas tran t_off_bit when v(xrace.bit)=v(half2) fall=1
.meas tran t_off_bitb when v(xrace.bitb)=v(half2) rise=1
.meas tran t_off_en when v(en_int2)=v(half2) fall=1
.meas tran t_off_enb when v(enb_int2)=v(half2) rise=1
.meas tran disable_before_bit_ns param='(min(t_off_bit,t_off_bitb)-max(t_off_en,t_off_enb))*1e9'

* static current, output held
.meas tran i_vdd_high avg i(vsup) from=300n to=390n
.meas tran i_vref_high avg i(vref) from=300n to=390n
.meas tran i_vdd_low avg i(vsup) from=600n to=690n
.meas tran i_vref_low avg i(vref) from=600n to=690n
.meas tran dacdrv_vdd_na param='-min(i_vdd_high,i_vdd_low)*1e9'
.meas tran dacdrv_vref_na param='-min(i_vref_high,i_vref_low)*1e9'
.end
