* DAC driver for one capacitor pair: clocked inverters on vref

* fingers sets the final stacks. One finger is a stack of two 1u NMOS and a stack of two 2u PMOS,
* as strong as one 0.5u NMOS and 1u PMOS inverter.
* At tt eight fingers settle c13 to 0.5 mV in 9.3 ns (dacdrv_settle).
* The array uses 8, 4, 2 and 1 fingers for c13 to c10, and 1 for c9 and below.
.subckt dacdrv in en_int enb_int outp outn vref vdd vss fingers=1

* input buffer
xinb_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinb_p inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit delay
* The data gates see the bit late, so a bit that falls with en reaches them only after the shared
* enable (design/dacdrv_enable.sp) has turned the stacks off. An RC node sets the delay, because
* long-channel inverters kicked their own outputs 0.4 V past the rails.
* 50 kohm into 20 fF, about 1 ns
xrbit inb bit_rc vss rhigh w=0.5u l=15.5u b=0
xcbit bit_rc vss cap_cmim w=3.6u l=3.6u mm_ok=1
xbit_delay_n bit_delay bit_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit_delay_p bit_delay bit_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* data gate drivers
* bitb stays small so the delay stage keeps a short edge, and bit takes the larger share.
xbitb_n bitb bit_delay vss vss sg13_lv_nmos w={max(fingers/4, 1)*1e-6} l=0.13u ng=1
xbitb_p bitb bit_delay vdd vdd sg13_lv_pmos w={max(fingers/4, 1)*2e-6} l=0.13u ng=1
xbit_n bit bitb vss vss sg13_lv_nmos w={max(fingers/2, 1)*1e-6} l=0.13u ng=1
xbit_p bit bitb vdd vdd sg13_lv_pmos w={max(fingers/2, 1)*2e-6} l=0.13u ng=1

* outp stack, outp follows the bit while enabled
* Data devices sit on the rails and the enable devices on the plate, so a disabled stack keeps
* its inner node at a rail and shares no charge with the floating plate.
* PMOS bulks on vref, so the stack keeps no body effect. A plate tracking an input at 0.55 V common mode
* reaches 1.05 V, and 50 mV forward on the drain junction passes only a few times its reverse leakage (estimate).
xop_pd op_pmid bitb vref vref sg13_lv_pmos w={fingers*2e-6} l=0.13u ng={fingers}
xop_pe outp enb_int op_pmid vref sg13_lv_pmos w={fingers*2e-6} l=0.13u ng={fingers}
xop_ne outp en_int op_nmid vss sg13_lv_nmos w={fingers*1e-6} l=0.13u ng={fingers}
xop_nd op_nmid bitb vss vss sg13_lv_nmos w={fingers*1e-6} l=0.13u ng={fingers}

* outn stack, the complement
xon_pd on_pmid bit vref vref sg13_lv_pmos w={fingers*2e-6} l=0.13u ng={fingers}
xon_pe outn enb_int on_pmid vref sg13_lv_pmos w={fingers*2e-6} l=0.13u ng={fingers}
xon_ne outn en_int on_nmid vss sg13_lv_nmos w={fingers*1e-6} l=0.13u ng={fingers}
xon_nd on_nmid bit vss vss sg13_lv_nmos w={fingers*1e-6} l=0.13u ng={fingers}

* estimated wiring
cw_bitb bitb vss 2f
cw_bit bit vss 2f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends dacdrv
