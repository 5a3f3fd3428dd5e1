* channel record: the code bits and VALID up to record_stop, which the including deck sets
.csparam record_stop={record_stop}
.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

.control
* print step 2 ns, step cap 10 ns
tran 2n $&record_stop 0 10n
let valid = v(valid)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
write channel.raw time valid code0 code1 code2 code3 code4 code5 code6
.endc
