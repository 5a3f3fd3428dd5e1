# Conversion control for the I/Q pair

twisq_ctrl stops elaboration when COMPARATORS is neither 1 nor 2, with an `$error` in a generate
block. The first version passed the value to `$error` as a format argument. Icarus 13 then failed
with "sorry: Elaboration tasks currently only support a single string argument", so a wrong value
still stopped the build, but for the wrong reason. The message is now a single string, and Icarus
and slang both print it.

In the testbench, a function that returned `trip == FROM_LEVEL ? $sformatf(...) : $sformatf(...)`
gave an empty string in Icarus, so the failure messages of the pair's frames named no case. The
function now returns from an if statement.

The channel's build is the same logic as before the change. A Yosys equivalence check of the new
twisq_ctrl at COMPARATORS = 1 against the one of b1f2b37 (async2sync, equiv_make with the renamed
trip registers matched by name, equiv_simple and equiv_induct) proved all 61 of its points. Its
registers have new names, though (capture[0].tripped), and the flow placed the same cells a little
differently. The flow bench on b0337e8 and on 6e90e65 read 1.279 / 0.212 ns of setup / hold slack at
the slow library and 1.813 / 0.105 ns at the fast one, where flow/run.sh on b1f2b37 reads 1.280 /
0.219 and 1.813 / 0.107 ns on the same machine, both with no routing violations.
