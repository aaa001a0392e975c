* Bottom-plate sampler: bootstrapped input switches and top-plate switches to VCM

* Bootstrap: while samp is low the capacitor is charged to vdd and the gate is held at vss.
* While samp is high the capacitor sits between vin and the gate, so Vgs stays near vdd.
.subckt bootstrap vin gate samp sampb vdd vss side=23.1u

* bootstrap capacitor, side is its edge length
xcb boot_top boot_bot cap_cmim w={side} l={side} mm_ok=1

* charging path, off phase
xmcharge_n boot_bot sampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* bulk on the boosted node keeps its junctions reverse biased up to vin+vdd
xmcharge_p vdd gate boot_top boot_top sg13_lv_pmos w=2u l=0.13u ng=1

* capacitor onto the gate, on phase
xmtop gate pgate boot_top boot_top sg13_lv_pmos w=2u l=0.13u ng=1
xmbottom boot_bot gate vin vss sg13_lv_nmos w=1u l=0.13u ng=1
* Ties the bottom plate to vin as soon as samp rises. Without it the plate floats until the gate is up,
* and the charge drawn by the gate pulls it about 0.2 V below vss.
xmbottom_start boot_bot samp vin vss sg13_lv_nmos w=1u l=0.13u ng=1
* pgate follows the capacitor's bottom plate while on and rests at vdd while off.
* xmpg_hold only covers inputs above vdd minus a threshold and is kept weak, so xmpg_off wins at turn-off.
xmpg_hold pgate gate boot_bot vss sg13_lv_nmos w=0.15u l=0.3u ng=1
xmpg_start pgate samp boot_bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpg_off pgate samp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* gate discharge, off phase
* The gate discharges into the capacitor's bottom plate, not vss, so the guard never sees more than vdd
* while the gate is still boosted at turn-off. The guard node rests at vdd while on.
xmg_guard gate vdd guard vss sg13_lv_nmos w=1u l=0.13u ng=1
xmg_pull guard sampb boot_bot vss sg13_lv_nmos w=1u l=0.13u ng=1
xmg_hold guard sampb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cw_boot boot_top vss 3f
.ends bootstrap


* One side: a bootstrap and one NMOS switch per bottom plate
.subckt sampler_side vin gate samp sampb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 vdd vss

* 0.8 pF against about 60 fF on the gate node (switch gates, junctions, wiring), so the gate reaches about 0.93 vdd above vin
xboot vin boost samp sampb vdd vss bootstrap side=23.1u

* Slow gate rise. The switch gates charge through 200 kohm (a time constant of about 7 ns at tt), so at the start of
* tracking every plate, c0 and c1 too, settles onto the input node while the gate is still low. On one fast node
* the big plates pulled the input and the gate up within a fraction of a ns and left xs1 1.52 V across (ff_hot).
* The bootstrap's own devices stay on the fast node boost, so it still turns off at once.
xrgate boost gate vss rhigh w=0.5u l=61u b=0

* plate switches
* c13 gets 4u (about 190 ohm at tt, tau 0.7 ns with 3.62 pF); c12 to c8 scale their width with the plate.
* Below about 0.15u the width stops at the minimum and the length grows instead, up to 0.5u.
xs13 bp13 gate vin vss sg13_lv_nmos w=4u l=0.13u ng=2
xs12 bp12 gate vin vss sg13_lv_nmos w=2.14u l=0.13u ng=1
xs11 bp11 gate vin vss sg13_lv_nmos w=1.14u l=0.13u ng=1
xs10 bp10 gate vin vss sg13_lv_nmos w=0.61u l=0.13u ng=1
xs9 bp9 gate vin vss sg13_lv_nmos w=0.33u l=0.13u ng=1
xs8 bp8 gate vin vss sg13_lv_nmos w=0.18u l=0.13u ng=1
xs7 bp7 gate vin vss sg13_lv_nmos w=0.15u l=0.22u ng=1
xs6 bp6 gate vin vss sg13_lv_nmos w=0.15u l=0.37u ng=1
xs5 bp5 gate vin vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xs4 bp4 gate vin vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xs3 bp3 gate vin vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xs2 bp2 gate vin vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xs1 bp1 gate vin vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xs0 bp0 gate vin vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* estimated wiring
cw_gate gate vss 10f
cw_vin vin vss 20f
.ends sampler_side


.subckt sampler vinp vinn top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 samp samp_top vref vdd vss

* bottom-plate switch enable
* The bottom-plate switches follow samp and a delayed samp_top, so they open a few ns after the top-plate
* switches and well before the drivers turn on at the falling edge of samp. With samp alone the drivers pulled
* the small plates down while their gates were still boosted (1.73 V across xs0 at ff_hot). At the start of
* tracking the same delay lets the drivers release the plates before the switches close.
xtd1_n top_delay1 samp_top vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd1_p top_delay1 samp_top vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 260 kohm and 25 fF give about 5 ns at tt. An RC node keeps the fast samp_top edge off the slow node,
* which long-channel inverters coupled below vss.
xrtd top_delay1 top_rc vss rhigh w=0.5u l=40u b=1
xctd top_rc vss cap_cmim w=4u l=4u mm_ok=1
xtd2_n top_late top_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtd2_p top_late top_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* sampb = nand(samp, top_late)
xsb_n1 sampb samp sb_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb_n2 sb_mid top_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb_p1 sampb samp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb_p2 sampb top_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* control buffers
xs_n samp_buf sampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs_p samp_buf sampb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtb_n topb samp_top vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtb_p topb samp_top vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt_n top_on topb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xt_p top_on topb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* bootstrapped sides
xside_p vinp gate_p samp_buf sampb bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13 vdd vss sampler_side
xside_n vinn gate_n samp_buf sampb bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 vdd vss sampler_side

* top-plate switches
* Their gate is boosted to vdd above VCM. With the gate at vdd alone, ss_cold leaves 0.58 V of drive and the
* tracking time constant reached 29 ns; widening instead would multiply the ff_hot leakage (about 2 nA/um).
* 0.3 pF against about 50 fF of gate load (estimate, with the thick-oxide shorting switch).
xboot_top vcm top_boost top_on topb vdd vss bootstrap side=14u
* 100 kohm slows the top gate to about 3 ns, so top plates left anywhere by power-up follow it to VCM. It is kept
* short because the top-plate switches must still open several ns before the bottom-plate switches.
xrtop_gate top_boost top_drive vss rhigh w=0.5u l=31u b=0
* The shorting switch carries the differential tracking current, so it counts half its resistance in the time constant.
* It is thick oxide. Off, it leaks about 30 times less than the 4u/0.13u thin-oxide switch it replaces, which lost
* 3.8 LSB at ff_hot while a top plate sat below vss. 8u keeps the tracking time constant at 16 ns at ss_cold.
xtop_short top_p top_gate top_n vss sg13_hv_nmos w=8u l=0.45u ng=2
* the VCM switches only set the common mode, so they stay small to limit leakage when a top plate dips below vss
xtop_p top_p top_gate vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xtop_n top_n top_gate vcm vss sg13_lv_nmos w=1u l=0.13u ng=1

* off gate
* While converting, top_gate follows a top plate that falls below vss, so no top-plate switch sees a
* positive Vgs. The bootstrap holds top_drive at vss, and xtop_iso opens as soon as top_gate falls below it,
* so the resistor cannot pull the gate back up. Its well sits on top_gate, the higher end while the gate falls.
* 1u adds a few kohm to the resistor's 100 kohm.
xtop_iso top_drive vcm top_gate top_gate sg13_lv_pmos w=1u l=0.13u ng=1
* top_gate is pulled to vss only while topb and top_late are both high, about 5 ns after samp_top falls.
* Afterwards the gate side is thick oxide, because its source may then be a plate below vss. At 0.5u it
* leaks about 0.5 nA there at ff_hot.
xtop_off_hv top_gate top_late top_off_mid vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtop_off top_off_mid topb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Each follower takes its gate from the other plate, so the high plate of a pair never reaches top_gate.
* Thick oxide keeps them nearly off while both plates sit near VCM. At ff_hot they still lift top_gate to
* about 0.28 V over a conversion, 0.2 V below the plates. A variant with a vss-gated thin-oxide device in series
* let top_gate creep up during pass A and lost 8 LSB at +0.97 V.
* The smallest thick-oxide device still catches a falling plate within a few ns, with about 1 V on its gate.
xtop_follow_p top_gate top_n top_p vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xtop_follow_n top_gate top_p top_n vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* VCM divider
* The top plates (15.8 pF) meet VCM only during tracking, 1.72 us a frame, and must then land within 25 mV.
* 65 kohm a half gives 33 kohm and 0.58 us with the plates and the decoupler, so a 0.2 V error falls
* to about 5 mV in one tracking phase. The divider runs only while top_on is high, which costs 7.7 uA from
* vref for 17% of the frame. The 2 pF decoupler holds VCM in between.
* rppd moves by about 10% over the corners where rhigh rose by 45% at ss_cold, which left the first frame
* after power-up 36 mV off there.
* The switches add a few percent to the 65 kohm halves.
xcm_on_p vref topb cm_hi vref sg13_lv_pmos w=2u l=0.13u ng=1
xrcm_hi cm_hi vcm vss rppd w=0.5u l=31u b=3
xrcm_lo vcm cm_lo vss rppd w=0.5u l=31u b=3
xcm_on_n cm_lo top_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2 pF holds VCM against the kick of the top-plate switches' edges; more would only slow the recovery.
xccm vcm vss cap_cmim w=36.5u l=36.5u mm_ok=1

* estimated wiring
cw_top_gate top_gate vss 10f
cw_top_drive top_drive vss 5f
cw_sampb sampb vss 5f
cw_samp samp_buf vss 5f
.ends sampler
