# Reset that never fired in simulation

The first reset test (tests/rtl/sar_ctrl_reset_tb.sv) counted one sample with unknown outputs,
taken just after time zero. rst_n was declared low from the start, so it had no falling edge, and
the flops' `negedge rst_n` branches never ran before the first clock. In silicon the reset is a
level and would hold every flop, so this was a fault of the test, not of the controller.

The test now starts rst_n unknown, as at power-up, and drives it low 1 ns later. That fall is the
reset, and every output is known from then on (unknown_outputs = 0, ctrl_reset bench).

The same effect appears under d_cosim, where Verilator starts every flop at 0 and rst_n enters
low. conv_dc therefore holds rst_n low across both a rising and a falling clock edge (released
2.75 clocks after start), so the falling-edge flops are reset too.
