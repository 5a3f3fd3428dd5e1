# Squarer: the drawn core

The core is drawn by `layout/twisq_squarer.tcl` (`make layout`), which places the kit's Magic
device generators and routes them. It is 263 x 329 um (86,400 um2), most of it the two C_Y
arrays of 16 MIM units each.

| block | arrangement |
|---|---|
| input quads M1 to M4 | two rows of ten 27/12 um units, ABCD DCBA over DCBA ABCD, a dummy at each end of both rows, the upper row turned by 180 degrees |
| FVF pairs | one row a half, ABBA BAAB of 48/11.3 um units with a dummy at each end, each unit in its own well tied to its X node |
| shunt devices M7, M10 | 24 fingers of 20/0.5 um each |
| resistors | RX, R_L and RZ as the generators' PCells at the schematic's l |
| C_Y | 4 x 4 units of 30 x 30 um a half, bottom plates on one metal3 plate to VSS |

Every terminal leaves its unit on a metal2 stub and lands on a metal3 bus in the channel
between two rows. Each bus ends on the metal4 trunk of its net in the spine right of the rows,
and the port labels sit on the trunks. Sources and the dummies are tied to their guard rings in
local interconnect, so the bodies follow the schematic (VSS for the nfets, X for the FVF pairs,
VDD for the shunt devices).

The first LVS run failed because the schematic still held the estimated wire loads CWX and CWY.
We removed them. The benches that judge the extracted core (`signoff/twisq_squarer.toml`) simulate
the extracted netlist, whose wiring on X is about 1.0 pF a half against the 0.4 pF estimate.
The fvf bench of that configuration cuts the M7 and M10 gates off node Y in the extracted
netlist (`sim/fvf.sh`), since the layout ties them together.

On the extracted core (c only) the rows read as follows.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| square-law error, % FS (sqlaw) | 0.95 | 1.09 | 0.76 |
| FVF phase margin, deg (fvf) | 66.2 | 70.6 | 61.0 |
| bandwidth from y, MHz (bw) | | 24.6 | |
| feedthrough, % FS (feedthrough, stretch) | 1.53 | 1.12 | 3.41 |
