# Bootstrap devices over 1.32 V in switching transients

Two transients in the first bootstrap circuit broke the terminal-voltage limit in sampler_track at tt.

At turn-off the gate-discharge guard (gate at vdd) saw 1.65 V from drain to source. Its pull-down went to vss, so the guard's source fell at once while the switch gate was still boosted to vin + vdd. The pull-down now discharges into the bootstrap capacitor's bottom plate, which cannot sit more than vdd below the gate.

At turn-on the capacitor's bottom plate floated between the release of its vss switch and the gate coming up, and the charge drawn by the gate pulled it about 0.2 V below vss (1.43 V across the devices on that node). A small NMOS gated by samp now ties the bottom plate to vin from the first instant.

With both changes the largest gate, drain and source pair in the frame is 1.23 V at tt.
