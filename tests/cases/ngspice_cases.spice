ngspice_cases: resistor divider and RC, written by ngspice as raw files for the reader's tests
* ngspice_*.raw in this folder were made by this deck through the sign-off tool
* (a scratch configuration with this file as the deck of a bench, then
* `signoff sim CONFIG BENCH --corner tt`) and copied from its run folder.
* v(out) = 0.75 * vin in DC, and its AC corner is 1 / (2 pi * 750 Ohm * 1 nF), about 212 kHz.

Vin in 0 DC 0 AC 1
R1 in out 1k
R2 out 0 3k
C1 out 0 1n

.control
dc vin -1 1 0.5
write ngspice_dc_binary.raw v(out)
set filetype=ascii
write ngspice_dc_ascii.raw v(out)
ac dec 2 1k 1meg
write ngspice_ac_ascii.raw v(out)
set filetype=binary
write ngspice_ac_binary.raw v(out)
.endc
.end
