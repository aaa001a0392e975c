# Controller synthesis that did not finish, and power from guessed activity

The first run of the controller through the stock flow stopped in synthesis. Yosys's generic abc
pass, which the flow runs before mapping to the kit's cells, was still working on the 10,500
gates of the controller after more than ten minutes, both with the flow's speed script and with
its area script, because both run the same generic pass first. Most of the logic is the weight
update's two multipliers, on which that pass's equivalence sweeps are slow. The flow first passed
-noabc to `synth`, so the netlist went straight to the Liberty mapping, which took about ten
seconds and gave 12,301 cells (0.145 mm2) before placement.

With -noabc the flow's Kogge-Stone carry trees and the plain array multipliers went into the
mapping unoptimised, and the detailed router then needed five passes and 16 of the run's 24
minutes. Synthesis now builds Booth multipliers (`synth -booth`) and ripple carries
(flow/lcu_ripple.v). The generic abc pass then finishes in seconds, and the controller maps to
9,250 cells (0.118 mm2). The same abc pass on the old netlist took ten minutes and gave 10,232.

The first power estimate read a VCD of the RTL. OpenSTA matched only the 33 port pins to it and
propagated default activity through the other 39,275 pins, which gave 1.89 mW after clock tree
synthesis. The testbench now runs on the routed netlist with the kit's cell models, every pin of
the netlist is annotated, and the same stage gave 0.32 mW. flow/ctrl_flow.py fails when fewer than
95% of the pins are annotated.

The detailed router's first pass then still left about 2,000 faults, nearly all Metal2 shorts and
spacing beside the cells' pins, because the global router had put almost every wire on Metal2
and Metal3 and left Metal4 and Metal5 nearly empty. flow/fastroute.tcl now reduces Metal2 to a
fifth of its tracks and Metal3 to half in the global router, so Metal4 takes a third of the
wiring and the first pass leaves 1,247 faults, cleared in six passes.
