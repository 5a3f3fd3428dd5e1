# VC driver shared by the I/Q pair

In the pair one VC driver takes the common-mode current of both squarers. We checked it with the
loops_iq testbench, which opens the driver's loop at the sink gate as the channel's loops bench
does, with both squarers and filters as load and the same input on each, so their currents add.
The figures below come from `signoff sim` of loops_iq, and of the channel's loops and squarer_op
benches beside it, at each corner on b95a3c2 (schematic blocks with the drawn squarer core).

| corner | phase margin at +100 mV, channel | pair | M3 V_DS - V_dsat at -100 mV, channel | pair |
|---|---|---|---|---|
| tt | 59.1° | 51.7° | 115 mV | 96 mV |
| ss_cold | 54.3° | 46.6° | 63 mV | 37 mV |
| ff_hot | 63.8° | 57.7° | 150 mV | 144 mV |

At zero input the pair's loop has 71 to 73° at every corner. At -100 mV both squarers draw current
from VC, the sink turns off (loop gain 0.09 at tt and 0.007 at ss_cold, so there is no crossing),
and the follower alone holds VC about 42 mV below its level at zero input at ss_cold. That costs M3
26 mV of its saturation margin there, about what the plan expected, and M3 stays saturated.

The shared driver therefore keeps 45° and every squarer's M3 in saturation at both ends of the wide
range, so it stays one block. Note that ss_cold keeps only 1.6° above the row, on estimated wire
loads, so the row must be rerun once the pair's wiring is extracted.
