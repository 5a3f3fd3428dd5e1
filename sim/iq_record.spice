* pair record: both codes and VALID up to record_stop, which the including deck sets
.csparam record_stop={record_stop}
.save v(valid) v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
.save v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)

.control
* print step 2 ns, step cap 10 ns
tran 2n $&record_stop 0 10n
let valid = v(valid)
let code_i0 = v(code_i0)
let code_i1 = v(code_i1)
let code_i2 = v(code_i2)
let code_i3 = v(code_i3)
let code_i4 = v(code_i4)
let code_i5 = v(code_i5)
let code_i6 = v(code_i6)
let code_q0 = v(code_q0)
let code_q1 = v(code_q1)
let code_q2 = v(code_q2)
let code_q3 = v(code_q3)
let code_q4 = v(code_q4)
let code_q5 = v(code_q5)
let code_q6 = v(code_q6)
write iq.raw time valid code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6
.endc
