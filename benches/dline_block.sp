* dline_d2s alone: delay from the strobe input to the converter output at five codes

* strobe at CML levels, with the edges of a CML stage's 2.6 kohm load
Vdd vdd 0 {vdd}
Vstrobe_p sp 0 pulse({vdd-0.55} {vdd} 0.2n 40p 40p 460p 1n)
Vstrobe_n sn 0 pulse({vdd} {vdd-0.55} 0.2n 40p 40p 460p 1n)
Rstrobe_p sp inp 2.6k
Rstrobe_n sn inn 2.6k

* tail bias: 0.2 mA into a replica of the tail device
Ibias vdd ibias 200u
xmbias ibias ibias 0 0 sg13_lv_nmos w=6u l=0.5u ng=2 m=1

* trim at mid-rail behind the duty loop's output resistance
Vtrim trim_src 0 {vdd/2}
Rtrim trim_src trim 20k

* codes 0, 32, 64, 96 and 127: code 0 for 6 ns, each of the others 3 ns
Vc6 code6 0 pwl(0 0 8.98n 0 9.02n {vdd})
Vc5 code5 0 pwl(0 0 5.98n 0 6.02n {vdd} 8.98n {vdd} 9.02n 0 11.98n 0 12.02n {vdd})
Vc4 code4 0 pwl(0 0 14.98n 0 15.02n {vdd})
Vc3 code3 0 pwl(0 0 14.98n 0 15.02n {vdd})
Vc2 code2 0 pwl(0 0 14.98n 0 15.02n {vdd})
Vc1 code1 0 pwl(0 0 14.98n 0 15.02n {vdd})
Vc0 code0 0 pwl(0 0 14.98n 0 15.02n {vdd})

xdut inp inn code6 code5 code4 code3 code2 code1 code0 trim linep linen out ibias vdd 0 dline_d2s

* the clock driver's first inverter as load
xmload_p load out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmload_n load out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.tran 1p 18n 0 20p

.control
set num_threads=1
run
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2

* Each code is read from the first input edge 1 ns into its hold: the converter's next
* rising edge gives the delay modulo one period, and the code steps, each under a
* period, unwrap it.
meas tran tin0 when vin=0 rise=1 td=4n
meas tran tin32 when vin=0 rise=1 td=7n
meas tran tin64 when vin=0 rise=1 td=10n
meas tran tin96 when vin=0 rise=1 td=13n
meas tran tin127 when vin=0 rise=1 td=16n
meas tran tout0 when v(out)=half rise=1 td=$&tin0
meas tran tout32 when v(out)=half rise=1 td=$&tin32
meas tran tout64 when v(out)=half rise=1 td=$&tin64
meas tran tout96 when v(out)=half rise=1 td=$&tin96
meas tran tout127 when v(out)=half rise=1 td=$&tin127

let delay = vector(5)
let delay[0] = tout0 - tin0
let delay[1] = tout32 - tin32
let delay[2] = tout64 - tin64
let delay[3] = tout96 - tin96
let delay[4] = tout127 - tin127
let span = 0
let k = 1
while k < 5
  let step = delay[k] - delay[k - 1]
  if step < 0
    let step = step + 1n
  end
  let span = span + step
  let k = k + 1
end
let delay0_ps = delay[0] * 1e12
let span_ps = span * 1e12
print delay0_ps span_ps
.endc
.end
