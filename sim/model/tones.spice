model tones: squarer output for a sine of tone_amp at tone_freq (after sim/model/front_end.spice)

.csparam tone_freq={tone_freq}

.control
save outp outn

* five periods after 6 us, when the filter's load has settled, on a grid of 200 points a period
let period = 1 / tone_freq
let begin = 6u
let finish = begin + 5 * period
let grid = period / 200
set finish = $&finish
set grid = $&grid
tran $grid $finish 6u $grid
linearize v(outp) v(outn)
let w = v(outp) - v(outn)
let npts = length(w)
let last = npts - 2
let t = time[0,last]
let u = w[0,last]
let wt = 2*pi*tone_freq*t
let tone_mean = mean(u)
let tone_c1 = 2*mean(u*cos(wt))
let tone_s1 = 2*mean(u*sin(wt))
let tone_c2 = 2*mean(u*cos(2*wt))
let tone_s2 = 2*mean(u*sin(2*wt))
if npts = 1001
  echo "tone_mean = $&tone_mean"
  echo "tone_c1 = $&tone_c1"
  echo "tone_s1 = $&tone_s1"
  echo "tone_c2 = $&tone_c2"
  echo "tone_s2 = $&tone_s2"
end
.endc
.end
