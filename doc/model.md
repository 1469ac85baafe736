# The model and its files

The model predicts what the samplers of the byte see from a handful of block measurements made at
the corner being judged. Within one bench run the data flow is one way: the block benches measure,
the Python model turns their figures into a parameter file in the run folder, the SystemVerilog
bench trains the real logic on real-number views that read that file, the trained codes go to a
codes file, and the statistical scan and the transistor lane read the codes.

## Time origin

Every time in the model counts from the ideal launch instant of a bit: the 50 % crossing of the
ck1g edge at the bench source that launches it, so slot n of the serial stream starts at n * UI.
The strobe's rising differential crossing at the transmitter belongs to slot 0 of each pair of
bits, and those are the even slots. In the lane, slot 0 carries d0 of the first word, launched by
the ck1g edge 7 UI after the first ck250 rising edge. That is a falling ck1g edge, and the
strobe rises on the same edge. In the model bench's run at tt of 2026-12-21 (schematic blocks)
the steps bench found the strobe's far-end crossing 0.2 ps from the data step's half-swing
crossing, both 523 ps after the slot time.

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
| offset_even_v, offset_odd_v | each pin's sampler input offsets at the three Vref points (nine rows of three), positive when the sampler needs more input than Vref to call a 1 |
| offset_vref_v | the three Vref points of the offsets: the DAC's outputs at the codes nearest 0.3, 0.6 and 0.9 V |
| aperture_s | sampling instant after the clock edge |
| noise_v_rms | sampler input-referred noise: the input pairs' from .noise and the latch and reset devices' estimate, in quadrature (Sampler noise, below) |
| hysteresis_v | sampler threshold after a 1 on the line less the threshold after a 0, with the previous bit at the rail and leaving it half a UI before the sampling edge, at each of the three points of hysteresis_vref_v; negative when a 1 lowers the next threshold, so that a marginal bit tends to repeat the one before it |
| hysteresis_vref_v | the Vref points of the rail-history figures, 0.3, 0.6 and 0.9 V |
| rj_s_rms | random jitter of the sampling instant against the data: the strobe path's at code 0, the DQ transmitter's and the strobe transmitter's, each from .noise and added in quadrature |
| vref_tau_s | first-order time constant of the Vref DAC, with its pin's samplers as kickback |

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
| offset_vref | 3 | offset_vref_v, V |
| offset_even, offset_odd | 27 | sampler offsets, V, pin 0's three points first, then pin 1's and so on |
| aperture_ps | 1 | aperture_s |
| noise_rms | 1 | sampler noise, V |
| hysteresis_vref | 3 | hysteresis_vref_v, V |
| hysteresis | 3 | hysteresis_v, V |
| rj_ps_rms | 1 | random jitter, the strobe path's and both transmitters' |
| vref_tau_ns | 1 | Vref DAC time constant; vref_view lags the code by it, updated once a word |
| pin_skew_ps | 9 | extra data delay on each pin (zero from the block benches; the logic's cases set it) |
| pin_offset | 9 | extra sampler offset on each pin, V, added to both samplers (zero from the block benches) |
| seed | 1 | seed of the views' Gaussian noise |

In the byte, pin p's aggressors are pins p - 1 and p + 1 taken modulo nine, each with its own data.
The Vref points of each pair of entries must rise, and a reader fails on a missing or short entry.

## Received value

A sampler on pin p fires at

    t_s = dqs_far_ps + dline_ps[code] + aperture_ps (+ duty_pct / 100 * 2 * ui_ps for the odd sampler)

after the slot time of the strobe edge's pair of bits, less pin_skew_ps[p]. The value it sees is

    v(t_s) = dq_low + sum over transitions k of pin p of  step(t_s - t_k)
                    + sum over transitions of each aggressor of  xt step(t_s - t_k - xt_origin_ps)

where step is dq_rise for a rising and dq_fall for a falling transition, t_k is its slot time
(plus odd_shift_ps for odd slots, aggressor slots included), and a step is zero before its first
sample and is taken as its last sample past its end. A pin's skew moves its sampling instants and
not its transitions. It calls a 1
when v(t_s) - vref[vref_code] - offset - pin_offset[p] - h + noise > 0, with noise Gaussian of
noise_rms and a Gaussian jitter of rj_ps_rms on t_s. The offset is that of pin p's own sampler,
and it and the hysteresis are taken at the sampler's Vref by linear interpolation between their
three points, held at the end figure outside them. For example, with offsets of +10 mV at 0.30 V
and -20 mV at 0.60 V, a sampler at 0.45 V has -5 mV, and one at 0.28 V has +10 mV. The term h is
half the hysteresis, added
when the bit on the line before the sampled one is a 1 and subtracted when it is a 0, so the two
thresholds lie exactly the measured hysteresis apart. That bit was decided by the other sampler,
and the threshold follows it rather than the sampler's own last decision. In a schematic trial
at ss (22 December, 21:11 UTC, previous input held until 300 ps before the edge, Vref 0.9 V) the
threshold moved 5.7 to 8.9 mV with the input before the trial and 1.2 to 2.0 mV with the first
decision. With a hysteresis of -4 mV, a 1 that follows a 0 needs 2 mV more than Vref and
the offset, and a 0 that follows a 1 needs 2 mV less. The line sits at 0 before the first sent
bit. In chan_view the sampled bit is the last one whose victim step (the mean of dq_rise and
dq_fall) has crossed half its swing at t_s, and the line's bit is the slot before it. The Python
model and the statistical window take the sent bit one slot before the bit that each instant is
aligned with.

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

## Where the parameters come from

Every parameter is measured at the corner being judged, by the block benches that the model bench
(`python3 -m spodex.bench model`) runs before it writes the file.

| bench | parameters |
|---|---|
| tx (spodex/tx.py) | even_width_s and odd_width_s from ser8's isolated bits, and the DQ latency that places the lane's aggressors (xt_origin_s) |
| steps (spodex/steps.py) | step_dt_s, dq_rise_v, dq_fall_v, dq_low_v, dq_high_v, xt_rise_v, xt_fall_v, xt_origin_s, dqs_far_s |
| sampler (spodex/sampler.py) | vref_v, aperture_s, noise_v_rms, hysteresis_v from the thresholds after a previous bit at either rail that leaves it on the lane's fastest far-end edge, and offset_even_v, offset_odd_v and offset_vref_v from a mismatch run of 16 even and odd pairs on the kit's mismatch sections of the corner, seed 1, at three Vref codes |
| vref (spodex/vref.py) | vref_tau_s, from a transient of the pin's DAC jumping from mid code to code 0 and stepping one LSB, with both samplers clocked on PRBS7 |
| dline (spodex/dline.py) and strobe (spodex/strobe.py) | dline_s, clk_e's sweep moved so that code 0 matches the whole path's delay at code 0, and duty_pct at code 0 |
| jitter (spodex/jitter.py) and tx_jitter (spodex/tx_jitter.py) | rj_s_rms |

### Sampler offsets of the nine pins

The sampler bench draws 32 samplers from the kit's mismatch sections of the corner with seed 1, so
every corner and every run sees the same devices. One deck holds them and bisects each one's
threshold at the three DAC codes whose outputs in the bench's own Vref table lie nearest 0.3, 0.6
and 0.9 V (codes 0, 32 and 63 at tt, where the DAC spans 0.300 to 0.900 V). Each threshold is
bracketed to 1 mV within ±256 mV, and a bracket that ends on either end of that range fails the
bench. The bench prints, for each code, its voltage, the 32 offsets, their mean and sigma, and
the sigma of the even less odd difference (sampler_mm_codeC_vref_v, sampler_mm_codeC_offset_mv
and so on).

The draws alternate even and odd, and pin p takes draw 2p as its even sampler and draw 2p + 1 as
its odd one, in the model's pin order (pins 0 to 7 are DQ0 to DQ7 and pin 8 is DBI). Draws 18 to
31 serve the spread only. The pins therefore keep their samplers from corner to corner, as a
chip does. The parameter file carries each pin's three points, and the logic trains on them, so
each pin's Vref code follows its own offsets wherever its pass region ends inside the DAC's range.

The model bench (`signoff sim signoff/spodex.toml model --corner C --samples 0 --out
build/try/model_C`, schematic blocks and the extracted delay line) gave the figures below: tt from
22 December 23:43 UTC and ss from 23:53 UTC on the tree of b4f41c2, and ff from 23 December 00:02
UTC on be8766a, whose model code is the same. The window figures are model figures.

| corner | code and Vref | mean | sigma | sigma of even less odd |
|---|---|---|---|---|
| tt | 0, 0.300 V | 14.6 mV | 18.1 mV | 20.6 mV |
| tt | 32, 0.605 V | 16.4 mV | 25.7 mV | 29.1 mV |
| tt | 63, 0.900 V | 28.1 mV | 52.1 mV | 58.0 mV |
| ss | 1, 0.300 V | 11.5 mV | 18.6 mV | 22.5 mV |
| ss | 35, 0.601 V | 14.0 mV | 28.4 mV | 32.6 mV |
| ss | 63, 0.849 V | 21.0 mV | 46.9 mV | 51.5 mV |
| ff | 0, 0.309 V | 16.0 mV | 15.7 mV | 16.3 mV |
| ff | 29, 0.605 V | 17.6 mV | 19.3 mV | 20.7 mV |
| ff | 58, 0.900 V | 34.3 mV | 52.9 mV | 58.3 mV |

| corner | trained dly_code | worst pin | its window | other pins' widths | bench CPU |
|---|---|---|---|---|---|
| tt | 26 | 5 | 0.966 UI by 599 mV | 0.969 to 0.975 UI | 534 s |
| ss | 41 | 5 | 0.945 UI by 558 mV | 0.947 to 0.961 UI | 536 s |
| ff | 38 | 5 | 0.972 UI by 642 mV | 0.973 to 0.976 UI | 580 s |

Training put every pin at Vref code 31 at all three corners, because at the trained delay the
pass region runs over the DAC's whole range, and every height is clipped by the DAC. Pin 5 draws
+39.5 mV (even) and +35.5 mV (odd) at 0.605 V at tt, so both of its thresholds sit high in the
eye. Where a pass region ends inside the range, the codes part. In the logic case dr22_vref_lag on
the committed tt parameters (`signoff sim signoff/spodex.toml logic --samples 0 --out
build/try/logic`, 22 December 23:53 UTC) the nine pins trained to codes 22, 21, 20, 23, 21, 20,
21, 20 and 22.

The searches cost 52.6, 53.5 and 52.6 CPU s at tt, ss and ff (sampler_mm_cpu_s) against about
14 s for the former 16 samplers at one code, and the nine windows 5.2 to 5.9 s against 3 s for
one. The ff run shared the machine with the unit tests for a third of its time. The lane bench runs
the same sampler bench, so it carries the same search cost.

The steps bench drives tx_dq exactly as the lane does (bench clocks behind 50 ohm with 40 ps
edges, parallel words behind 100 ohm) into the victim trace of chan_4mm, and the aggressors from
PWL sources behind 40 ohm with 60 ps edges. The far end carries the even and odd rx_sampler with
their clocks held low and Vref from a bench source, because the DAC's ladder doubles the run for a
node that stays still. The victim sends runs of 10 UI, so it makes two rising and two falling
transitions on the four even inputs of ser8 (slots 8, 18, 28 and 38), and each step is the mean of
its two, recorded for 8 UI from its slot time every 5 ps. Then each aggressor rises and falls once
with the victim held low, and its step is recorded from the start of its ramp. A step whose last
sample misses its settled level by more than 1 % of the swing fails the bench. Below that, the
second half of the step is bent linearly onto the settled level, because the model holds a step at
its last sample for ever and a rise and a fall that disagree by a millivolt would walk a long
pattern away. The strobe runs on a deck of its own (tx_dqs, its chan_4mm, and dqs_rx with
cml_bias and one cml_buf as the load), and dqs_far_s is its far-end rising crossing put in the
strobe period of the DQ rising step's half-swing crossing, since both leave on the same ck1g edge.

The bench also compares the victim's pulse (a rising step less the falling step one UI later)
with chan_4mm's S21 through an inverse FFT (spodex.channel.predict_pulse, 40 ohm source, open far
end), scaled to the measured swing and moved onto the measured half-swing crossing. The S21 pulse
has neither the driver's own edge nor the samplers' load, so its peak, width and worst-sample
errors are printed as figures and gate nothing.

The delay line is swept in one transient on dqs_rx and the extracted dline_d2s, with clk_drv
driving the byte's sampler loads and the converter's trim at mid-rail behind 20 kohm. Each code is
read at the sampler clocks, clk_e rising against the strobe's rise and clk_o rising against its
fall, on the last strobe period of its hold. The rows take the worse of the two clocks, and
dline_s is clk_e's table. A code that changes only the fine caps is held for two and a half
periods, a code that changes the tap for three, and a change of tap-mux group (a multiple of 16)
and the code after it for four. At ss the second clock edge after a fine-code change comes within
1.0 ps of a code held 5 ns, and a group change leaves the clock dead for two periods. The sweep
covers 355 ns. The lane's short table holds tap changes inside a group for two and a half
periods, and its fine steps, taken at one tap for all 32, are good only to about 3 ps.

The transmitters' random jitter is found from .noise in the same way as the strobe path's, and
the two transmitters and the strobe path add in quadrature, since their noise sources are
independent. The DQ deck (benches/tx_jitter.sp) holds the 1 GHz stage of ser8 (its ck_split and
ser_mux2, with q_2a high and q_2b low so that ck1g alone times the edges), tx_predrv and tx_drv,
with the pad on the victim trace of chan_4mm and the neighbours behind 40 ohm, as the tx bench
loads it. A servo turns ck1g until the pad sits at half the supply. Its sense filter has a time
constant of 1e9 s, so the loop is open over the noise band, 1 MHz to 100 GHz as for the strobe
path. At that point every node of the chain sits near its own switching level. We then run
.noise once for each of the chain's twelve nodes, with every other node tied to its level
through 1 ohm, so that each node carries only the noise of the devices that drive it. Each
node's noise is divided by the slower of its rising and falling slopes at its level, read from a
5 ns transient of the same stages at 2 Gb/s (ck1g at 1 GHz, servo and ties released), and the
nodes add in quadrature. The strobe deck (benches/dqs_jitter.sp) does the same on tx_dqs, once
with t and once with c held at the crossing, and the two pads combine into the jitter of their
crossing with their slopes as weights. For two equal pads that is 1/sqrt(2) of one pad's jitter.

Held at the crossing as a whole, the chain's gain from ck1g to the pad is about 8e6 at 1 MHz,
so a single .noise at the pad means nothing here (Design failures, Transmitter jitter). Timing
every node by its own noise is an upper estimate, because a real edge passes each node's
switching level only briefly, and because both of the predriver's branches are counted while
each pad edge uses one of them. The figure leaves out the
transmitting die's clock (ck1g comes from an ideal source behind a noiseless 50 ohm), its supply
(an ideal source), and the earlier stages of ser8, whose edges the 1 GHz stage retimes. The pad's
own run counts the thermal noise of chan_4mm's resistors, but the quiet neighbours' 40 ohm are
noiseless. `signoff sim benches/tx_jitter.toml tx_jitter --corner C --samples 0` runs both decks
alone.

The figures below are from the schematic leaves. The tt column is the model bench at tt
(`signoff sim signoff/spodex.toml model --corner tt --samples 0`, 22 December 23:46 to 23:55
UTC), and ss and ff are the two decks alone (`signoff sim benches/tx_jitter.toml tx_jitter
--corner ss --samples 0` and the same at ff, 23:57 and 23:58 UTC). Stage noise is the quadrature
sum of every node's own noise, and the pad's is the last node's alone.

| figure | tt | ss | ff |
|---|---|---|---|
| DQ transmitter jitter | 0.391 ps | 0.643 ps | 0.242 ps |
| strobe transmitter jitter at the crossing (t, c alone) | 0.280 ps (0.396, 0.397) | 0.456 ps (0.641, 0.637) | 0.174 ps (0.249, 0.242) |
| DQ pad slope at the crossing, rising and falling | 13.1, -9.2 V/ns | 6.5, -5.7 V/ns | 22.8, -16.5 V/ns |
| t slope, rising and falling | 13.4, -8.5 V/ns | 6.6, -5.6 V/ns | 20.3, -17.0 V/ns |
| c slope, rising and falling | 8.4, -11.7 V/ns | 4.4, -6.0 V/ns | 17.6, -18.7 V/ns |
| DQ stage noise, 12 nodes (the pad's own) | 7.02 mV (0.217 mV) | 7.87 mV (0.216 mV) | 6.26 mV (0.224 mV) |
| strobe stage noise, 24 nodes | 9.94 mV | 11.13 mV | 8.86 mV |

The largest node is ser_mux2's inner node m, 0.21 ps at tt and 0.34 ps at ss. At tt the strobe
path gave 0.729 ps at code 0, so the window's jitter is 0.873 ps at code 0 and 0.939 ps at the
trained code 26, where the strobe path alone gives 0.806 ps. The window came out at 0.969 UI by
599 mV (clipped by the DAC's range). With the same run's window parameters and codes and the
strobe path's 0.806 ps alone, stateye.window gives 0.972 UI by 599 mV, so the transmitters cost
0.0035 UI there (model). The logic's scan in that run read the even-odd offset difference as
38.1 mV. Rerun offline on the same codes with the strobe path's jitter alone, it reads 33.3 mV,
against 33.6 mV in the sampler pair.

### Sampler noise

The sampler's noise_v_rms has two parts, added in quadrature. The first is the input pairs' and
the sinks' noise. A .noise run with the clock high holds pa, pb, oa and ob at mid-rail with
sources, and their current into pa and pb is weighted by the time the pairs integrate before the
latch takes over (sampler_noise_mv_rms). Holding those nodes keeps the latch and reset devices
out of that run, so the bench estimates their part separately (sampler_latch_noise_mv_rms).

When the clock rises, the reset devices let go of pa, pb, oa and ob, and each node keeps the
thermal noise of the channel that held it, a variance of kT/C with C the node's capacitance at
that instant. The always-on loads keep oa and ob at the same kT/C. The bench takes each C from
the reactive current at 100 MHz into that node, with the clock high, the node at vdd and the
other three held by sources. While the latch regenerates, its own devices add noise. A node
regenerating with a transconductance gm on C, whose devices carry a channel noise of 4kT gamma
gm, collects gamma kT/C referred back to the start of regeneration, and noise that comes later
is divided by the gain already built up. We allow a factor of 2 for this, because the kit's lv
NMOS at the latch's size and mid-rail bias showed gamma of 0.84 at tt, 0.86 at ss and 0.82 at ff,
and the loads and sinks add noise without gain. Each node therefore carries 3 kT/C.

Each pair's differential is referred to the input with the bench's own threshold search. One
plain sampler is searched beside samplers in which an ideal current pulse moves q = 0.2 fC from
pb to pa (or from ob to oa) at the end of the clock edge, 20 ps later or 40 ps later. The largest
threshold shift over those instants, divided by q, is the pair's sensitivity. The bench fails if
it comes at the last instant, since the peak could then lie later. The charge sets up a
differential of q (1/C_a + 1/C_b), so the pair's input-referred noise is

    sigma_pair = (shift / q) * sqrt((1 + F) * kT / (1/C_a + 1/C_b)),   F = 2

and the latch's part is the root-sum-square over the two pairs. For example, 12.5 mV for 0.2 fC
on two nodes of 20.2 fF at 27 C gives 0.70 mV. The estimate assumes:

- The threshold is linear in the charge. Halving q changed the shift by at most 4 % at tt, ss and
  ff. The shifts for +q and -q differ by at most 2 % on pa and pb, and by 5 % and 11 % on oa and
  ob at tt and ss.
- Only the differential of a pair matters. tp and tn are common to both sides, and the output
  stage acts after oa and ob have decided, so both are left out.
- The two nodes of a pair are independent. A coupling between them would lower their
  differential noise, so ignoring it errs high.
- The sensitivity at the most sensitive instant applies to all the noise a node collects, which
  errs high for the noise that arrives after regeneration has begun.
- The capacitance with the clock high is the one that holds the noise. At tt it is the smaller
  one (pa 20.2 fF against 22.4 fF with the clock low, oa 9.65 fF against 9.78 fF).

The latch is the larger part at every corner:

| figure | tt | ss | ff |
|---|---|---|---|
| capacitance of pa and of pb at the release, fF | 20.17 | 19.96 | 20.61 |
| capacitance of oa and of ob at the release, fF | 9.65 | 9.73 | 9.61 |
| threshold shift for charge moved across pa and pb, mV per fC | 62.5 | 67.5 | 51.3 |
| threshold shift for charge moved across oa and ob, mV per fC | 150.0 | 172.5 | 132.5 |
| latch part from pa and pb, mV rms | 0.70 | 0.87 | 0.51 |
| latch part from oa and ob, mV rms | 1.16 | 1.55 | 0.90 |
| latch and reset devices (sampler_latch_noise_mv_rms), mV rms | 1.36 | 1.77 | 1.04 |
| input pairs and sinks (sampler_noise_mv_rms), mV rms | 0.82 | 1.01 | 0.64 |
| total (noise_v_rms, sampler_noise_total_mv_rms), mV rms | 1.59 | 2.04 | 1.22 |

The tt column comes from the model bench at tt (`signoff sim signoff/spodex.toml model --corner tt
--samples 0 --out build/try/model_tt`, 22 December from 23:39 UTC, schematic), whose latch deck
still searched ±64 mV in 9 steps. The deck now searches ±128 mV in 10 steps on the same 0.25 mV
grid, and gave the same figures at tt in the short script below (22 December, 23:59 UTC). The ss
and ff columns come from the sampler's Vref sweep, timing, noise and latch decks alone, in a short
script run under `signoff sim build/try/latch.toml latch --corner C --samples 0` (23 December, ss
from 00:03 UTC and ff from 00:04 UTC, schematic). In those runs the two decks of the latch cost
6.4 to 9.4 CPU seconds a corner (sampler_latch_cpu_s), on a machine shared with other runs. The
gamma figures, the linearity checks and the capacitances with the clock low come from probe decks
under `signoff sim --samples 0` on the same schematic (22 December, 23:33 to 23:37 UTC).

At tt the window hardly moves. The model bench's parameter file of that run gives 0.972285 UI by
599 mV with the total and 0.972314 UI by 599 mV with the input pairs' part alone
(spodex.stateye.window at the trained codes 26 and 31, model, the height clipped by the DAC's
range), because the eye's edges are steep where the window ends.

## PRBS eye

`spodex.linkmodel.lane_eye` synthesises the far-end waveform from the steps for the lane's own
patterns: the victim's PRBS7 from seed 0x7F, starting from a low line, and the aggressors' PRBS7
from seeds 0x35 and 0x4B at xt_origin_s. It takes the clock edges that fall inside the lane's
compared window (after its 17 ns of settling), decides each bit at its sampling instant against
its own sampler's threshold, finds the lag to the sent bits as the lane does, and measures the
eye with `spodex.measure.eye`, folded on the clock edges against the Vref line, with the same
second fold when the open run is clipped. The lane prints the model's height and width against
its own as height_error_pct and width_error_pct.

`make lane-quiet CORNER=tt` runs the same lane with both aggressors held low at their
transmitters and compares it with the model's eye for silent aggressors, so the crosstalk terms
can be told apart from the rest (DR6). It runs outside CI. At tt on 2026-12-21 (schematic, trained
codes dly 41 and vref 31, 135 bits compared from 12.0 ns, no errors) the lane gave 1203 mV by
0.962 UI and the model 1200 mV by 0.961 UI, 0.26 % and 0.12 % apart. With the aggressors driven,
the lane run of the same morning gave 1203 mV by 0.962 UI and the model 0.21 % and 0.08 % apart,
so at tt the aggressors move neither the lane's eye nor the model's by more than 1 mV or 0.001 UI.
The quiet run cost 1210 CPU s, 716 of them in the lane's transient.

## Statistical eye

The window is read from a statistical eye of exactly the bits that the model's PRBS eye beside
it judges: 254 instants from 17 ns, two whole PRBS7 periods, so every pattern meets both the even
and the odd sampler. That eye is folded on the clock edges until its open run ends inside the fold,
because an eye nearly a UI wide is still cut short after one refold. For bit k with noise-free
value v_k(t), threshold V_k (Vref and its sampler's offset) and sent value b_k, the error ratio at
an instant moved by dt and a threshold moved by dv is

    BER(dt, dv) = mean over k of  sum over j of  w_j Q( s_k (v_k(t_k + dt + j) - V_k - dv) / sigma_n )

where s_k is +1 for a 1 and -1 for a 0, Q is the unit Gaussian tail, sigma_n is noise_v_rms, and
the jitter shifts j lie in bins of half of rj_s_rms out to nine sigma, each weighted by its own
Gaussian mass so that the tails keep their exact weight. A single Gaussian margin with the
jitter turned into volts through the slope would miss the errors of a sharp edge seven sigma
away, which is where the 1e-12 contour lies. At the trained codes, window_ui is the run of dt
around zero with BER at or below 1e-12 (at dv = 0), and window_mv the run of dv around zero (at
dt = 0), each end placed where log BER crosses the target between grid points. For example, an
eye with square edges and 10 mV of noise loses about 7 sigma at each rail, 140 mV of its height.
The height is scanned only over the Vref DAC's range, since the logic's scan can see no further,
and window_mv_clipped_by_dac says when it stops there. The jitter is the larger of the code-0
figure (the strobe path with both transmitters) and one taken at the trained code: the jitter deck runs again there after training, one
delay buffer's own noise is read from it, and that buffer's jitter is added once for each further
tap. The model bench prints rj_code, rj_ps_rms and noise_mv_rms, the sizes the window assumes,
beside it, and it fails where any pin's window is wider or taller than its own eye or taller than
the DAC's range.

The window is taken on every pin at the byte's trained delay code and that pin's own trained Vref
code, with the pin's own offsets. The bench prints each pin's code and window
(window_pinP_vref_code, window_pinP_ui, window_pinP_mv), and window_ui and window_mv are those of
the worst pin, whose number it prints as window_worst_pin. The worst pin is the one with the
narrowest window, and of equal widths the one with the lower height. The figures beside the
window (the bits, the BER at the codes and the noise-free eye) are the worst pin's. Every pin
shares one waveform, because the model drives the same patterns on each and the block benches
give no pin its own skew. Only the thresholds differ from pin to pin. The Vref scan of the height
moves each sampler's offset and the hysteresis with Vref, as the logic's scan does.

`spodex.stateye.scan` gives the estimated BER at every pair of delay and Vref codes. At each
delay code the bits are aligned as a self-seeded checker locks, by the lag that matches
noise-free decisions at the Vref code nearest the middle of the swing.

## Figures at tt

These come from the model bench at tt in the CI run on a clean clone of c6187e4 (2026-12-23,
from 17:28 UTC), on the schematic blocks with the extracted delay line, except the far-end step's
crossings and the crosstalk peak, which the bench does not print and which come from the CI run of
118b6fc (2026-12-22, 05:26 UTC). The window and eye are model figures.

| figure | value |
|---|---|
| trained codes (logic on the model) | dly_code 27, vref_code 31 on every pin, done after 33.40 us |
| window at an estimated 1e-12, worst pin | pin 5, 0.960 UI by 599 mV, the height clipped by the DAC's range |
| the other pins' windows | 0.962 to 0.969 UI |
| the noise-free eye of the same 254 bits | 0.997 UI by 1200 mV, no bit errors |
| noise it assumes | 1.59 mV rms: input pairs 0.82, latch and reset devices 1.36 |
| jitter it assumes | 1.04 ps rms at code 27: strobe path 0.81 at code 0, DQ transmitter 0.39, strobe transmitter 0.28, and the taps to code 27 |
| sampler offsets at 0.605 V (code 32), pin 0 and pin 5 | +15.5 and -17.5 mV, +39.5 and +35.5 mV (even and odd) |
| offset sigma of the 32 draws at codes 0, 32 and 63 | 18.1, 25.7 and 52.1 mV |
| even-odd offset from the logic's scan, pin 0 | 33.3 mV |
| Vref time constant | 14.4 ns |
| far-end step half-swing crossing, rising and falling | 524.2 and 523.1 ps after the slot time |
| crosstalk peak from either aggressor | 19.5 mV for a rising and -19.5 mV for a falling aggressor |
| pulse against S21 | peak 4.3 % low, worst sample 12 % of the peak |

The bench cost 813 CPU seconds: the delay line's full sweep at both sampler clocks 408, the
sampler with its two hysteresis decks, latch noise deck and mismatch run 164, the Vref settling
deck 46, tx 41, the strobe path at code 0 35, the steps 26, the jitter at the trained code 24,
training 19, both transmitters' jitter 17, the jitter at code 0 15, the logic's scan 10 and the nine
windows 7. Every part ran about a quarter slower in that CI run than the same decks outside it
(Spodex, Cost of the sign-off).

The scan reads back pin 0's offset difference, which is about 33 mV in the pair near code 31:
33.3, 36.4 and 35.6 mV at tt, ss and ff in the run above. In the CI runs of the day before, with
the delay table read at the line's output, it read 42.8, 32.7 and 43.3 mV, and we did not find
why. Its rows with a pass region that ends inside the Vref range lie near the eye's crossings,
because the eye is taller than that range (0.30 to 0.90 V).
