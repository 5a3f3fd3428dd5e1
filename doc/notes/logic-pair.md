# Conversion control for the I/Q pair

twisq_ctrl stops elaboration when COMPARATORS is neither 1 nor 2, with an `$error` in a generate
block. The first version passed the value to `$error` as a format argument. Icarus 13 then failed
with "sorry: Elaboration tasks currently only support a single string argument", so a wrong value
still stopped the build, but for the wrong reason. The message is now a single string, and Icarus
and slang both print it.

In the testbench, a function that returned `trip == FROM_LEVEL ? $sformatf(...) : $sformatf(...)`
gave an empty string in Icarus, so the failure messages of the pair's frames named no case. The
function now returns from an if statement.
