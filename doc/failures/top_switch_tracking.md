# Top-plate switch too slow at ss_cold

The first sampler had its top-plate switches driven straight from vdd: a 10u NMOS shorting top_p to top_n and 1u switches to VCM. At ss_cold the gate sits only 0.58 V above VCM, and sampler_track measured a tracking time constant of 28.7 ns against the 20 ns limit (tt was 10.3 ns).

Widening the switch would have fixed the time constant but multiplied its off current at ff_hot, about 2 nA/um at Vgs = 0 and 19 nA/um when a top plate dips 85 mV below vss (sizing/switch.py, leakage table). We boosted the gate instead. A second bootstrap, referenced to VCM, holds the top-plate gates at VCM + vdd, so the shorting switch shrank to 4u. sampler_track then gave 9.1 ns at tt and 10.7 ns at ss_cold.
