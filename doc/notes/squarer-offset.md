# Squarer: output offset at the edge of the limit

After the overdrive replica moved the x bias, the offset bench read -3.45 % of FS at 3 sigma
(30 samples, tt, schematic), with a sigma of 1.07 % FS. The limit is +-3 %.

We measured each device group's share by keeping the kit's V_t draw on that group alone. The
other kit instances got `mult=1e12`, which in these models only scales the mismatch draw, so
every seed keeps the same draws on the group under test. The run used 30 seeds at tt with the
ramp's switched-capacitor reference.

| group | sigma, % FS, before | after |
|---|---|---|
| FVF pair M5/M8 | 0.64 | 0.41 |
| FVF pair M6/M9 | 0.43 | 0.39 |
| input pair M1/M4 | 0.46 | 0.33 |
| input pair M2/M3 | 0.41 | 0.34 |
| shunt devices M7/M10 | 0.01 | 0.01 |
| R_L | 0.02 | 0.02 |
| all at once | 0.77 | 0.72 |

The FVF pairs held about 60 % of the summed variance. Note that their share does not depend
on their W/L. The offset current is g_mp ΔV_t, full scale goes as sqrt(K_n K_p), and both scale with
sqrt(K_p) at a fixed I_q. So only gate area helps, and we doubled it at the same W/L. Each of
M5, M6, M8 and M9 is now four units of 48/11.3 um (2170 um2) in place of two of 68/8 um.

That first cut pulled the FVF phase margin down to 40.4 deg at ss_cold and 38.2 deg at tt
(fvf, schematic). The pair's gate capacitance sits on node X and lowers the loop's second pole.
A larger C_Y (45 pF) gave the phase back (53 deg) but cost bandwidth (bw read 6.4 MHz at ss_cold).
We kept C_Y at 29 pF and put RZ, about 0.7 kOhm, in series with it. Its zero near 7.5 MHz gives
the phase back at no cost in bandwidth. The schematic without the wire-load estimates now reads
65.8 / 70.4 / 60.1 deg (tt / ss_cold / ff_hot), sqlaw 0.95 / 1.09 / 0.75 % and bw 37.9 MHz at
ss_cold, with 1.7 dB of peaking in the y response there. The x-path residual at 1 MHz
(xpath) reads 6.9 / 17.4 / 24.2 % of FS, against 7.8 / 17.8 / 22.0 % before.

| figure (offset, tt, schematic) | before | after |
|---|---|---|
| 30 samples, with the switched-capacitor ramp reference | -2.39 ... +2.24 % (sigma 0.77) | -2.10 ... +2.20 % (sigma 0.72) |
| 30 samples, with the ramp's earlier replica | -3.45 ... +3.00 % (sigma 1.07) | -2.25 ... +2.22 % (sigma 0.75) |
| sigma of 100 samples, earlier replica | 0.97 % | 0.71 % |

After the change the input quads hold about 40 % of the summed variance (the table's last
column). A further cut would have to enlarge them too, which moves the x-gate load, the x-path lag resistor and the unit that
the replica copies.

The larger pair loads the y inputs unevenly, because the FVF bootstraps M5 and M8 while M6 and
M9 see the full differential swing. Measured at 100 kHz with a differential drive (bw bench
netlist), the YN leg went from 23.0 to 45.6 pF at tt (23.7 to 47.1 at ss_cold, 22.0 to 43.6 at
ff_hot), and the YP leg from 0.13 to 0.25 pF.
