* Two tones through a behavioural stage with a static complex cubic and first-order envelope memory
.param a=0.1 f_low=2.43e9 f_high=2.45e9 spacing=20e6
.param a3_re=-4 a3_im=3 c_re=1.5 c_im=-2.6

* source, its quadrature and the envelope power |x|^2 of the two tones
Bsrc src 0 V = {a}*(sin(2*3.141592653589793*{f_low}*time) + sin(2*3.141592653589793*{f_high}*time))
Bquad quad 0 V = {a}*(cos(2*3.141592653589793*{f_low}*time) + cos(2*3.141592653589793*{f_high}*time))
Bpower power 0 V = 2*{a}*{a}*(1 + cos(2*3.141592653589793*{spacing}*time))

* state behind tau = 10 ns, started at the mean power
Rstate power state 10k
Cstate state 0 1p ic=0.02

* y = x (1 + a3 p) (1 + c (z - p)): the real part of the factor scales the source, the imaginary
* part its quadrature
Bout out 0 V = v(src)*((1 + {a3_re}*v(power))*(1 + {c_re}*(v(state) - v(power))) - {a3_im}*v(power)*{c_im}*(v(state) - v(power)))
+ + v(quad)*({a3_im}*v(power)*(1 + {c_re}*(v(state) - v(power))) + (1 + {a3_re}*v(power))*{c_im}*(v(state) - v(power)))

.control
set wr_singlescale
set wr_vecnames
tran 12.5p 200n 100n 3.125p uic
linearize v(src) v(out) v(state) v(power) v(quad)
* the columns the two-tone reader expects
let src = v(src)
let out = v(out)
let gate = v(state)
let lin_drain = v(power)
let vcas = v(quad)
wrdata two_tone.dat src out gate lin_drain vcas
.endc
.end
