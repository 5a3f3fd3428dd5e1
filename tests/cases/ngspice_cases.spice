ngspice_cases: resistor divider and RC, written by ngspice as raw files for the reader's tests
* tests/casefiles.py runs this deck with plain ngspice in a temporary folder each test session.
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
