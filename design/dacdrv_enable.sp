* Shared enable of the DAC drivers

* The bits change on the same clock edges as en, so the drivers' stacks must turn on after every
* bit has reached its data gates and turn off before a falling bit reaches them.
.subckt dacdrv_enable en en_int enb_int vdd vss

xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* enable delay
* Two RC stages make en_late trail en by more than the drivers' bit path, which has one such stage.
xren enb en_rc vss rhigh w=0.5u l=15.5u b=0
xcen en_rc vss cap_cmim w=3.6u l=3.6u mm_ok=1
xen_delay_n en_delay en_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_delay_p en_delay en_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrenb en_delay enb_rc vss rhigh w=0.5u l=15.5u b=0
xcenb enb_rc vss cap_cmim w=3.6u l=3.6u mm_ok=1
xenb_delay_n enb_delay enb_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenb_delay_p enb_delay enb_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_late_n en_late enb_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_late_p en_late enb_delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* off = nand(en, en_late), on its complement
* en enters the nand directly, so turning off waits for no delay stage.
xoff_n1 off en off_mid vss sg13_lv_nmos w=4u l=0.13u ng=1
xoff_n2 off_mid en_late vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xoff_p1 off en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoff_p2 off en_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon_n on off vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xon_p on off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* enable lines
* en_int gates 50u of NMOS and enb_int 100u of PMOS in the stacks. Both turn the stacks off
* through wide devices and on through narrow ones, so turning off is quick and turning on gentle.
* At turn-on both cross mid-supply within 30 ps of each other, enb_int first (dacdrv_settle).
xen_int_n en_int off vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xen_int_p en_int off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xenb_int_p enb_int on vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xenb_int_n enb_int on vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* estimated wiring, a run past fourteen drivers
cw_en_int en_int vss 20f
cw_enb_int enb_int vss 20f
.ends dacdrv_enable
