Sampler tracking, bootstrap drive and terminal voltages over one full-scale frame

* supplies
vsup_samp vdd_src_s 0 {vdd}
rsup_samp vdd_src_s vdd_s 1
vref_samp vref_src_s 0 {vref}
rref_samp vref_src_s vref_s 10
vsup_drv vdd_src_d 0 {vdd}
rsup_drv vdd_src_d vdd_d 1
vref_drv vref_src_d 0 {vref}
rref_drv vref_src_d vref_d 10

* input, 100 mV differential step to full scale during tracking
vin_p vinp_src 0 pwl(0 0.95 1300n 0.95 1301n 1.0)
vin_n vinn_src 0 pwl(0 0.05 1300n 0.05 1301n 0.0)
rin_p vinp_src vinp 1k
rin_n vinn_src vinn 1k

* frame controls
* A 500 ns lead-in with samp and samp_top low charges the bootstrap capacitors, with the bottom plates held at 0
* and the top plates started at VCM as after a conversion. Tracking starts at 500 ns with the input near
* full scale, the largest kick the input sees.
* Every trial keeps its bit, as for a full-scale positive input. c0 is the dither, reversed in pass B.
vsamp samp_src 0 pwl(0 0 500n 0 501n {vdd} 2375n {vdd} 2376n 0 10500n 0 10501n {vdd})
vsamp_top samp_top_src 0 pwl(0 0 500n 0 501n {vdd} 2218.75n {vdd} 2219.75n 0 10500n 0 10501n {vdd})
ven en_src 0 pwl(0 {vdd} 500n {vdd} 501n 0 2375n 0 2376n {vdd} 10500n {vdd} 10501n 0)
rsamp samp_src samp 50
rsamp_top samp_top_src samp_top 50
ren en_src en 50

* DAC bits
vdac13 dac_src13 0 pwl(0 0 2375n 0 2376n {vdd} 10500n {vdd} 10501n 0)
vdac12 dac_src12 0 pwl(0 0 2687.5n 0 2688.5n {vdd} 6437.5n {vdd} 6438.5n 0 6750n 0 6751n {vdd} 10500n {vdd} 10501n 0)
vdac11 dac_src11 0 pwl(0 0 3000n 0 3001n {vdd} 6437.5n {vdd} 6438.5n 0 7062.5n 0 7063.5n {vdd} 10500n {vdd} 10501n 0)
vdac10 dac_src10 0 pwl(0 0 3312.5n 0 3313.5n {vdd} 6437.5n {vdd} 6438.5n 0 7375n 0 7376n {vdd} 10500n {vdd} 10501n 0)
vdac9 dac_src9 0 pwl(0 0 3625n 0 3626n {vdd} 6437.5n {vdd} 6438.5n 0 7687.5n 0 7688.5n {vdd} 10500n {vdd} 10501n 0)
vdac8 dac_src8 0 pwl(0 0 3937.5n 0 3938.5n {vdd} 6437.5n {vdd} 6438.5n 0 8000n 0 8001n {vdd} 10500n {vdd} 10501n 0)
vdac7 dac_src7 0 pwl(0 0 4250n 0 4251n {vdd} 6437.5n {vdd} 6438.5n 0 8312.5n 0 8313.5n {vdd} 10500n {vdd} 10501n 0)
vdac6 dac_src6 0 pwl(0 0 4562.5n 0 4563.5n {vdd} 6437.5n {vdd} 6438.5n 0 8625n 0 8626n {vdd} 10500n {vdd} 10501n 0)
vdac5 dac_src5 0 pwl(0 0 4875n 0 4876n {vdd} 6437.5n {vdd} 6438.5n 0 8937.5n 0 8938.5n {vdd} 10500n {vdd} 10501n 0)
vdac4 dac_src4 0 pwl(0 0 5187.5n 0 5188.5n {vdd} 6437.5n {vdd} 6438.5n 0 9250n 0 9251n {vdd} 10500n {vdd} 10501n 0)
vdac3 dac_src3 0 pwl(0 0 5500n 0 5501n {vdd} 6437.5n {vdd} 6438.5n 0 9562.5n 0 9563.5n {vdd} 10500n {vdd} 10501n 0)
vdac2 dac_src2 0 pwl(0 0 5812.5n 0 5813.5n {vdd} 6437.5n {vdd} 6438.5n 0 9875n 0 9876n {vdd} 10500n {vdd} 10501n 0)
vdac1 dac_src1 0 pwl(0 0 6125n 0 6126n {vdd} 6437.5n {vdd} 6438.5n 0 10187.5n 0 10188.5n {vdd} 10500n {vdd} 10501n 0)
vdac0 dac_src0 0 pwl(0 0 6437.5n 0 6438.5n {vdd} 10500n {vdd} 10501n 0)
rdac13 dac_src13 dac13 50
rdac12 dac_src12 dac12 50
rdac11 dac_src11 dac11 50
rdac10 dac_src10 dac10 50
rdac9 dac_src9 dac9 50
rdac8 dac_src8 dac8 50
rdac7 dac_src7 dac7 50
rdac6 dac_src6 dac6 50
rdac5 dac_src5 dac5 50
rdac4 dac_src4 dac4 50
rdac3 dac_src3 dac3 50
rdac2 dac_src2 dac2 50
rdac1 dac_src1 dac1 50
rdac0 dac_src0 dac0 50

* device under test
xsamp vinp vinn top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 samp samp_top vref_s vdd_s 0 sampler

* drivers
xden en en_int enb_int vdd_d 0 dacdrv_enable
xd13 dac13 en_int enb_int bp_p13 bp_n13 vref_d vdd_d 0 dacdrv fingers=8
xd12 dac12 en_int enb_int bp_p12 bp_n12 vref_d vdd_d 0 dacdrv fingers=4
xd11 dac11 en_int enb_int bp_p11 bp_n11 vref_d vdd_d 0 dacdrv fingers=2
xd10 dac10 en_int enb_int bp_p10 bp_n10 vref_d vdd_d 0 dacdrv fingers=1
xd9 dac9 en_int enb_int bp_p9 bp_n9 vref_d vdd_d 0 dacdrv fingers=1
xd8 dac8 en_int enb_int bp_p8 bp_n8 vref_d vdd_d 0 dacdrv fingers=1
xd7 dac7 en_int enb_int bp_p7 bp_n7 vref_d vdd_d 0 dacdrv fingers=1
xd6 dac6 en_int enb_int bp_p6 bp_n6 vref_d vdd_d 0 dacdrv fingers=1
xd5 dac5 en_int enb_int bp_p5 bp_n5 vref_d vdd_d 0 dacdrv fingers=1
xd4 dac4 en_int enb_int bp_p4 bp_n4 vref_d vdd_d 0 dacdrv fingers=1
xd3 dac3 en_int enb_int bp_p3 bp_n3 vref_d vdd_d 0 dacdrv fingers=1
xd2 dac2 en_int enb_int bp_p2 bp_n2 vref_d vdd_d 0 dacdrv fingers=1
xd1 dac1 en_int enb_int bp_p1 bp_n1 vref_d vdd_d 0 dacdrv fingers=1
xd0 dac0 en_int enb_int bp_p0 bp_n0 vref_d vdd_d 0 dacdrv fingers=1

* array and comparator, the sampler's load
.include ../design/comparator.sp
xarray top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 0 cdac
vsup_comp vdd_comp 0 {vdd}
vref_comp vref_c 0 {vref}
xcomp top_p top_n 0 comp_p comp_n vref_c vdd_comp 0 comparator

* sampled voltage on c13
bacross13 across13 0 v=v(bp_p13)-v(top_p)

* worst terminal pairs
* Gate, drain and source pairs only. The pairs with the bulk at vss are reported apart as max_bulk_v.
* The bootstrap's own devices sit on its fast node boost, the switches on gate_p behind the gate resistor.
bpair_switch w_switch 0 v=max(max(abs(v(xsamp.gate_p)-v(vinp)), abs(v(xsamp.gate_p)-v(bp_p13))),
+ max(max(abs(v(bp_p13)-v(vinp)), abs(v(bp_n13)-v(vinn))), abs(v(xsamp.gate_n)-v(bp_n13))))
bpair_boot w_boot 0 v=max(max(max(abs(v(xsamp.xside_p.xboot.boot_top)-v(xsamp.xside_p.xboot.boot_bot)), abs(v(xsamp.xside_p.xboot.boot_top)-v(vdd_s))),
+ max(abs(v(xsamp.xside_p.boost)-v(vdd_s)), abs(v(xsamp.xside_p.xboot.boot_top)-v(xsamp.xside_p.boost)))),
+ max(max(abs(v(xsamp.xside_p.xboot.boot_top)-v(xsamp.xside_p.xboot.pgate)), abs(v(xsamp.xside_p.boost)-v(xsamp.xside_p.xboot.pgate))),
+ max(abs(v(xsamp.xside_p.boost)-v(xsamp.xside_p.xboot.boot_bot)), abs(v(xsamp.xside_p.xboot.boot_bot)-v(vinp)))))
bpair_guard w_guard 0 v=max(max(abs(v(xsamp.xside_p.boost)-v(xsamp.xside_p.xboot.guard)), abs(v(vdd_s)-v(xsamp.xside_p.xboot.guard))),
+ max(abs(v(xsamp.xside_p.xboot.pgate)-v(xsamp.xside_p.xboot.boot_bot)), abs(v(xsamp.xside_p.xboot.pgate)-v(vdd_s))))
bpair_top w_top 0 v=max(max(abs(v(top_p)-v(top_n)), abs(v(xsamp.top_gate)-v(top_p))),
+ max(max(abs(v(xsamp.top_gate)-v(top_n)), abs(v(top_p)-v(xsamp.vcm))), abs(v(top_n)-v(xsamp.vcm))))

* Vgs of the off top-plate switches while converting, from the gate to the lowest node they touch
bvgs_top w_vgs_top 0 v=v(xsamp.top_gate)-min(min(v(top_p),v(top_n)),v(xsamp.vcm))

.save v(w_vgs_top) v(vinp) v(vinp_src) v(bp_p13) v(across13) v(xsamp.gate_p) v(xsamp.xside_p.boost) v(vdd_s) v(w_switch) v(w_boot) v(w_guard) v(w_top) v(top_p) v(top_n) v(xsamp.vcm)
+ i(vsup_samp) i(vref_samp)
.ic v(top_p)=0.5 v(top_n)=0.5
* 1 Tohm from every node stands in for the junction leakage the models lack at -40 C. Without it the
* sampler with its top-plate gate tied to vss failed its operating point at ss_cold.
.options rshunt=1e12
.tran 1n 11000n

* tracking time constant of c13
* Timed on the voltage across the plate, which is what is sampled. The bottom plate alone jumps with the
* input through the capacitive divider while the top plate is still moving, and reads far too fast.
.meas tran tau_s trig v(vinp_src) val=0.975 rise=1 targ v(across13) val=0.48161 rise=1 td=1200n
.meas tran track_tau_ns param='tau_s*1e9'
.meas tran across13_end find v(across13) at=2200n
.meas tran vcm_end find v(xsamp.vcm) at=2200n
.meas tran track_error_mv param='abs(across13_end+vcm_end-1.0)*1e3'

* bootstrap drive at the end of tracking, as a shortfall from vdd
.meas tran gate_end find v(xsamp.gate_p) at=2200n
.meas tran vin_end find v(vinp) at=2200n
.meas tran vdd_end find v(vdd_s) at=2200n
.meas tran droop_mv param='(vdd_end-gate_end+vin_end)*1e3'

* terminal voltages over the frame
.meas tran max_switch max v(w_switch) from=400n to=11000n
.meas tran max_boot max v(w_boot) from=400n to=11000n
.meas tran max_guard max v(w_guard) from=400n to=11000n
.meas tran max_top max v(w_top) from=400n to=11000n
.meas tran max_terminal_v param='max(max(max_switch,max_boot),max(max_guard,max_top))'
.meas tran max_gate_bulk max v(xsamp.gate_p) from=400n to=11000n
.meas tran max_boost_bulk max v(xsamp.xside_p.boost) from=400n to=11000n
.meas tran max_bulk_v param='max(max_gate_bulk,max_boost_bulk)'
.meas tran top_p_min min v(top_p) from=2300n to=10500n
* Vgs of the off top-plate switches 150 ns into the first trial of pass A and of pass B, where one top plate
* sits below vss. The edges themselves are left out, since top_gate needs a few ns to catch a falling plate.
.meas tran top_off_vgs_a find v(w_vgs_top) at=2525n
.meas tran top_off_vgs_b find v(w_vgs_top) at=6590n
.meas tran top_off_vgs_v param='max(top_off_vgs_a,top_off_vgs_b)'

* static current while tracking
.meas tran i_vdd avg i(vsup_samp) from=1700n to=2200n
.meas tran i_vref avg i(vref_samp) from=1700n to=2200n
.meas tran sampler_vdd_ua param='-i_vdd*1e6'
.meas tran sampler_vref_ua param='-i_vref*1e6'
.end
