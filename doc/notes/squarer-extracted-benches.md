# Squarer benches on the extracted core

Once the core had its layout key in the channel's configuration, three of its benches could no
longer run there. sqlaw and squarer_op read device probes (`@m.xsq.xd1.xm1a...`), and the
extracted core has no such devices because Magic renumbers them. fvf built the core from two
`twisq_squarer_half` instances to open the loops, and that subcircuit exists only in the
schematic.

We changed the benches as follows. Each now runs on the extracted core and on the schematic
(`signoff sim ... --schematic`).

| bench | change |
|---|---|
| sqlaw | prints the transfer only; the devices' margins over the same sweep moved to squarer_op |
| squarer_op | reads every device from a bench copy of one unit, held at that unit's terminal voltages by controlled sources on the core's nodes |
| fvf | a command bench, `sim/fvf.sh`, that moves the shunt gates off node Y in whichever netlist it is given and runs `sim/fvf.spice` on the opened copy |

The copies in squarer_op are checked against the core itself. `copy_err_pct` compares the summed
current of the M7 and M10 copies with the core's supply current. It reads 0.00001 % on the
extracted core (squarer_op, tt).

## What the copies showed

The FVF pair currents (M5, M6, M8, M9) had been printed for two units a device after the pair
went to four units, so they read half. Now M5 reads the same current as M1 (23.2 uA at -100 mV,
squarer_op, tt), as it must.

The shunt device is drawn as 24 fingers of 20 um, and the schematic has four units of 120 um.
LVS merges both to the same width, but the two widths fall in different bins of the kit's model.
At the same terminal voltages the 24 fingers carry up to 3.9 % more than the four units
(`copy_err_pct`, squarer_op, tt, schematic). On the extracted core the FVF loop takes this up,
and node Y sits about 2.2 mV higher than in the schematic (0.894 against 0.892 V at -100 mV,
squarer_op, tt). Note that the copy of M7 and M10 is a drawn finger, so the shunt figures that
squarer_op prints on the schematic are about 4 % high.
