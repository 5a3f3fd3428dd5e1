# Start-up bench: VCMX loaded by the x inputs

The first start-up bench tied the squarer's x gates and the y coupling capacitors straight to
VCMX. The replica then had to charge about 100 pF of gate capacitance and a 40 pF coupling
capacitor behind 500 kOhm with 1.3 uA, and I_rep read 0.33 uA 20 us after the 1 us supply ramp
(0.81 uA after the 100 us ramp) at tt.

In the product VCMX only sets the source's common mode, as in the channel bench, where a bench
buffer follows it and the inputs see 500 Ohm a leg. The start-up bench now drives the inputs the
same way, and I_rep reads 1.32 uA after both ramps at tt.
