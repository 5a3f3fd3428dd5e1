# Logic co-simulation in ngspice

The first wrapper gave each adc_bridge and dac_bridge a plain node, and ngspice stopped with
"Missing [, an array connection was expected". XSPICE bridges take vectors, so each side is now one
bracketed list of nodes. The Icarus shim maps the first node of a d_cosim bracket to the MSB of the
Verilog vector, which rtl/twisq_logic.sv follows. The shim also drives every input to 0 before the
first Verilog process starts, so the asserted RST_N gives no falling edge at time 0. The outputs are
unknown until the first rising CLK edge, which resets them, and the benches therefore start the
clock at 0 with RST_N low. In logic_smoke (tt) RAMP_RST is high from 0.37 ns.

The sign-off tool reads every .include'd project file into the deck and substitutes `$ROOT` in it.
It also links the .vvp into the run folder, because ngspice lowers the case of a path in sim_args.
A file that is a listed cell's schematic is copied without that substitution, so twisq_logic must be
included and never listed as a cell.

The first case list of tests/ctrl_tb.sv did not catch a copy of the RTL without the idle check,
because a CMP that stays high also gives code 0 through the first trip in the window. The check only
decides a case where CMP falls again during the ramp. That case was added, and the copy without the
check now fails one check.
