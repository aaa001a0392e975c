* Shared enable of the DAC drivers

* The bits change on the same clock edges as en, so the drivers' internal
* enable must rise after every bit has reached its pre-drivers and fall before a bit can change them.
* enb_int leads en_int by one gate at turn-on, so every driver turns its NMOS on before its PMOS.
.subckt dacdrv_enable en en_int enb_int vdd vss

xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* enable delay
* Two 1 um stages make en_late trail en by more than the drivers' bit path, which has one such stage.
xen_delay_n en_delay enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xen_delay_p en_delay enb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xenb_delay_n enb_delay en_delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xenb_delay_p enb_delay en_delay vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xen_late_n en_late enb_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_late_p en_late enb_delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* enb_int = nand(en, en_late), en_int its complement
* en enters the nand directly, so turning off waits for no delay stage.
* Twelve times the single-driver gate: enb_int drives 28 nor inputs (70u) and the inverter (36u), en_int 28 nand inputs (56u).
xenb_int_n1 enb_int en enb_int_mid vss sg13_lv_nmos w=12u l=0.13u ng=4
xenb_int_n2 enb_int_mid en_late vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xenb_int_p1 enb_int en vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xenb_int_p2 enb_int en_late vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xen_int_n en_int enb_int vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xen_int_p en_int enb_int vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8

* estimated wiring, a run past fourteen drivers
cw_en_int en_int vss 20f
cw_enb_int enb_int vss 20f
.ends dacdrv_enable
