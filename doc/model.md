# The model and its files

The model predicts what the samplers of the byte see from a handful of block measurements made at
the corner being judged. Within one bench run the data flow is one way: the block benches measure,
the Python model turns their figures into a parameter file in the run folder, the SystemVerilog
bench trains the real logic on real-number views that read that file, the trained codes go to a
codes file, and the statistical scan and the transistor lane read the codes.

## Time origin

Every time in the model counts from the ideal launch instant of a bit: the 50 % crossing of the
ck1g edge that launches it (rising for even bits, falling for odd bits), so slot n of the serial
stream starts at n * UI. The strobe's rising differential crossing at the transmitter belongs to
slot 0 of each pair of bits.

## Block parameters

The block benches hand the model these values (SI units, arrays as numpy vectors).

| key | meaning |
|---|---|
| ui_s | unit interval, 500 ps |
| step_dt_s | sample spacing of every step response |
| dq_rise_v, dq_fall_v | change of the victim's far-end voltage for one rising (falling) transition at slot time 0, sampled every step_dt_s from 0; the falling one is negative. Each includes the transmitter's latency and the channel's delay |
| dq_low_v, dq_high_v | settled far-end levels of a long 0 and a long 1 |
| even_width_s, odd_width_s | widths of even and odd bits at the pad, from ser8's output; the odd slot starts even_width_s - ui_s late |
| xt_rise_v, xt_fall_v | two each, one per aggressor: change at the victim's far end for one aggressor transition starting at aggressor time 0 |
| xt_origin_s | aggressor time 0 against slot time 0, as the lane drives its aggressors |
| dqs_far_s | far-end differential crossing of the strobe's rising edge, against the slot time of the bit it was launched with |
| dline_s | 128 strobe-path delays, far-end pad crossing to clk_e rising, one a code |
| duty_pct | clk_e duty; clk_o rises, and the odd sampler fires, when clk_e falls |
| vref_v | 64 Vref DAC outputs, one a code |
| offset_even_v, offset_odd_v | sampler input offsets, positive when the sampler needs more input than Vref to call a 1 |
| aperture_s | sampling instant after the clock edge |
| noise_v_rms | sampler input-referred noise from .noise |
| rj_s_rms | strobe-path random jitter at the sampling clock from .noise |

## Parameter file

A plain text file written by the model and read by the real-number views with `$fscanf`. The first
line is a comment starting with `#` that names the generator and the run. Every following entry is
whitespace-separated tokens: a name, a count and that many numbers. The file ends with the entry
`end 0`. Times are in picoseconds and voltages in volts, so that the views need no unit handling.

| name | count | meaning |
|---|---|---|
| ui_ps | 1 | unit interval |
| step_dt_ps | 1 | step sample spacing |
| dq_rise, dq_fall | N | dq_rise_v, dq_fall_v |
| dq_low, dq_high | 1 | settled far-end levels |
| odd_shift_ps | 1 | even_width_s - ui_s |
| xt1_rise, xt1_fall, xt2_rise, xt2_fall | N | aggressor steps |
| xt_origin_ps | 1 | xt_origin_s |
| dqs_far_ps | 1 | dqs_far_s |
| dline_ps | 128 | dline_s |
| duty_pct | 1 | clk_e duty |
| vref | 64 | vref_v |
| offset_even, offset_odd | 1 | sampler offsets |
| aperture_ps | 1 | aperture_s |
| noise_rms | 1 | sampler noise, V |
| rj_ps_rms | 1 | strobe jitter |
| pin_skew_ps | 9 | extra data delay on each pin (zero from the block benches; the logic's cases set it) |
| pin_offset | 9 | extra sampler offset on each pin, V, added to both samplers (zero from the block benches) |
| seed | 1 | seed of the views' Gaussian noise |

In the byte, pin p's aggressors are pins p - 1 and p + 1 taken modulo nine, each with its own data.

## Received value

A sampler on pin p fires at

    t_s = dqs_far_ps + dline_ps[code] + aperture_ps (+ duty_pct / 100 * 2 * ui_ps for the odd sampler)

after the slot time of the strobe edge's pair of bits, less pin_skew_ps[p]. The value it sees is

    v(t_s) = dq_low + sum over transitions k of pin p of  step(t_s - t_k)
                    + sum over transitions of each aggressor of  xt step(t_s - t_k - xt_origin_ps)

where step is dq_rise for a rising and dq_fall for a falling transition, t_k is its slot time
(plus odd_shift_ps for odd slots), and a step is taken as its last sample past its end. It calls a 1
when v(t_s) - vref[vref_code] - offset - pin_offset[p] + noise > 0, with noise Gaussian of
noise_rms and a Gaussian jitter of rj_ps_rms on t_s.

## Codes file

Written by the training run, read by the lane and the scan, and writable by hand. One `key = value`
a line, `#` starts a comment.

| key | meaning |
|---|---|
| dly_code | common strobe delay code, 0 to 127 |
| vref_code | Vref code of the lane's pin, pin 0 |
| vref_code_0 .. vref_code_8 | Vref code of every pin |
| train_time_us | reset to STATUS.done or STATUS.timeout |
| status | done, or timeout |
| source | how the codes were found; a provisional rule starts with "provisional" |
