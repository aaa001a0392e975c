* DAC driver for one capacitor pair: tri-state final inverters on vref

* fingers sets the final stage, each finger a 0.5u NMOS and a 1u PMOS (l=0.13u).
* At tt two fingers (1u/2u) settle 2 pF to 0.5 mV in about 24 ns rising (sizing/switch.py, driver table).
* Use 8 for c13, 4 for c12, 2 for c11 and 1 for c10 and below.
.subckt dacdrv in en_int enb_int outp outn vref vdd vss fingers=1

xinb_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinb_p inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit delay
* The pre-drivers see the bit late, so a bit that falls with en reaches them only after the shared enable
* (design/dacdrv_enable.sp) has dropped (disable_before_bit_ns in dacdrv_settle). The long channel sets the delay.
xbit_delay_n bit_delay inb vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xbit_delay_p bit_delay inb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* 1u/2u to drive four pre-driver gates (4.5u)
xbitb_n bitb bit_delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbitb_p bitb bit_delay vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbit_n bit bitb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbit_p bit bitb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* outp pre-drivers
* pgate_p = nand(bit, en_int) keeps the PMOS gate at vdd while disabled; vdd above vref only turns it harder off
xpp_n1 pgate_p bit pp_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xpp_n2 pp_mid en_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpp_p1 pgate_p bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpp_p2 pgate_p en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ngate_p = nor(bit, enb_int)
xnp_p1 np_mid bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnp_p2 ngate_p enb_int np_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnp_n1 ngate_p bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnp_n2 ngate_p enb_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* outn pre-drivers, same gates on the complement
xpn_n1 pgate_n bitb pn_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xpn_n2 pn_mid en_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpn_p1 pgate_n bitb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpn_p2 pgate_n en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnn_p1 nn_mid bitb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnn_p2 ngate_n enb_int nn_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnn_n1 ngate_n bitb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnn_n2 ngate_n enb_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* final stages on vref
* PMOS bulk on vref: the plate never rises above vref, and the PMOS keeps no body effect
xop_p outp pgate_p vref vref sg13_lv_pmos w={fingers*1e-6} l=0.13u ng={fingers}
xop_n outp ngate_p vss vss sg13_lv_nmos w={fingers*0.5e-6} l=0.13u ng={fingers}
xon_p outn pgate_n vref vref sg13_lv_pmos w={fingers*1e-6} l=0.13u ng={fingers}
xon_n outn ngate_n vss vss sg13_lv_nmos w={fingers*0.5e-6} l=0.13u ng={fingers}

* estimated wiring
cw_pgate_p pgate_p vss 2f
cw_ngate_p ngate_p vss 2f
cw_pgate_n pgate_n vss 2f
cw_ngate_n ngate_n vss 2f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends dacdrv
