* Comparator preamplifier: NMOS pair, rhigh loads, tail mirrored from vref
* outp rises when inp > inn.

.subckt preamp inp inn outp outn vref vdd vss

* bias branch, about 2 uA from vref
* Same rhigh as the loads, so the load drop tracks the sheet resistance and temperature.
xrbias vref bias vss rhigh w=0.5u l=24u b=4
xmbias bias bias vss vss sg13_lv_nmos w=4u l=1u ng=1

* tail, 5x the bias branch
* Long and wide, so it stays saturated at about 80 mV across it (ss_cold, 0.45 V input).
xmtail tail bias vss vss sg13_lv_nmos w=20u l=1u ng=5

* input pair, about 0.3 uA/um for gm/Id near 26 at tt
* L = 0.5 um is below the Vth bump of the shortest devices and keeps Vgs low at ss_cold.
xminp outn inp tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xminn outp inn tail vss sg13_lv_nmos w=16u l=0.5u ng=4

* loads, about 130 kohm each for a 0.6 V drop at 4.5 uA
* The drop sets the latch's input common mode near 0.6 V, where its pair has gm/Id of 7 to 10.
xrloadp vdd outp vss rhigh w=0.5u l=7.5u b=4
xrloadn vdd outn vss rhigh w=0.5u l=7.5u b=4

* band limit, pole near 20 MHz at tt with the latch input and wiring
xcbandp outp vss cap_cmim w=7.5u l=7.5u mm_ok=1
xcbandn outn vss cap_cmim w=7.5u l=7.5u mm_ok=1

* estimated wiring
cwirep outp vss 3f
cwiren outn vss 3f
cwiretail tail vss 2f
cwirebias bias vss 2f

.ends preamp
