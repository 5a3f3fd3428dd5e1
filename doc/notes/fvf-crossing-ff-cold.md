# FVF phase margin at the fast, cold crossing

The fvf testbench read a worst phase margin of 54 to 56 degrees at the three corners with
C_Y = 24 pF, but 46.6 degrees with the fast process at -20 C (ff_hot with temp = -20), where the
shunt device's gm and so the loop's unity-gain frequency are highest. C_Y is now 29 pF
(120 um square). The crossing then reads 51.6 degrees, and the corners read 59.7 (tt),
58.9 (ss_cold) and 60.2 degrees (ff_hot). The y-input bandwidth falls to 8.8, 10.6 and 7.2 MHz at
those corners, and to 5.9 MHz with the slow process at 85 C, all on the schematic.
