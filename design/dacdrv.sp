* DAC driver for one capacitor pair: tri-state final inverters on vref

* fingers sets the final stage, each finger a 0.5u NMOS and a 1u PMOS (l=0.13u).
* At tt two fingers (1u/2u) settle 2 pF to 0.5 mV in about 24 ns rising (sizing/switch.py, driver table).
* Use 8 for c13, 4 for c12, 2 for c11 and 1 for c10 and below.
.subckt dacdrv in en outp outn vref vdd vss fingers=1

* input and enable inverters
xinb_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinb_p inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* outp pre-drivers
* pgate_p = nand(in, en) keeps the PMOS gate at vdd while disabled; vdd above vref only turns it harder off
xpp_n1 pgate_p in pp_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xpp_n2 pp_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpp_p1 pgate_p in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpp_p2 pgate_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ngate_p = nor(in, enb)
xnp_p1 np_mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnp_p2 ngate_p enb np_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnp_n1 ngate_p in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnp_n2 ngate_p enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* outn pre-drivers, same gates on the complement
xpn_n1 pgate_n inb pn_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xpn_n2 pn_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpn_p1 pgate_n inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpn_p2 pgate_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnn_p1 nn_mid inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnn_p2 ngate_n enb nn_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnn_n1 ngate_n inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnn_n2 ngate_n enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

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
