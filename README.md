# Spodex

Spodex is one data byte of a stacked-memory port in the style of HBM, in IHP SG13G2 1.2 V CMOS:
eight DQ pins and a DBI pin at 2 Gb/s each over 4 mm of silicon interposer, with a differential
strobe at 1 GHz forwarded beside them. The transmitter is plain CMOS. The receiver samples each
pin with an even and an odd latch comparator against its own Vref, and the strobe that clocks them
travels in MOS current-mode logic from the pad to the last inverters, so the byte's clock path
draws a constant current and adds little switching noise. The design claims no compliance with a
standard.

```
 TX                                     interposer, 4 mm                  RX
 d[7:0] @250M -> ser8 (8:4:2:1) -> tx_predrv -> tx_drv -> pad == chan_4mm == pad -+-> rx_sampler even -> q_e
 ck250 ck500 ck1g                                                                 +-> rx_sampler odd  -> q_o
                                                                        rx_vref --+          ^        ^
 ck1g -> ck_split -> ser_mux2 x2 -> dqs_drv -> pads t/c == chan_4mm == pads t/c                |        |
         (replica of ser8's last stage)                                                      clk_e    clk_o
                                                                                               |        |
   dqs_rx -> cml_buf x32 (+1 dummy) -> cml_mux4 x11 -> cml_fine -> cml_d2s -> clk_drv ---------+--------+
             (coarse taps)             (3 levels)     (cap steps)      ^          |
                          cml_bias feeds every tail                    +-- dcc <--+
```

## Results

The figures below come from the CI run on a clean clone of c6187e4 with ../shared beside it
(`.ci/run`, started 2026-12-23 at 17:28 UTC), which ended in SIGNOFF PASS on both
configurations: signoff/spodex.toml with all 29 rows met at every corner they name and its three
planted faults caught, and signoff/dline.toml with its row, DRC, LVS and its planted layout fault.
Only SIGNOFF PASS is a sign-off. doc/datasheet.md and doc/budget.md were generated from that run's
folders by `make datasheet` and `make budget`. The delay line and its converter are simulated from
the extraction of their layout (extracted), the other leaf cells from their schematics with
pre-layout junction areas and cparasitic wire loads. The lane ran on the codes that the logic
trained on the model at the same corner, and every figure names its view.

| specification row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| PRBS7 bit errors on transistors, bits compared | 0 errors, at least 127 bits | 0 of 145 | 0 of 133 | 0 of 147 | schematic, extracted line |
| data eye at the sampler input, height | at least 500 mV at ss | 1206 mV | 1144 mV | 1267 mV | schematic, extracted line |
| data eye at the sampler input, width | at least 0.6 UI at ss | 0.968 UI | 0.968 UI | 0.977 UI | schematic, extracted line |
| energy per DQ bit with a ninth of the strobe path | at most 3.6 pJ at tt (stretch 2.5 pJ) | 2.01 pJ | 1.73 pJ | 2.36 pJ | schematic, extracted line |
| model eye height against the transistors | within 20 % | 0.48 % | 0.36 % | 0.59 % | model and transistors |
| model eye width against the transistors | within 20 % | 0.43 % | 0.34 % | 0.80 % | model and transistors |
| delay line span at the sampler clocks | at least 600 ps at ff | 1982 ps | 2281 ps | 1788 ps | extracted |
| delay line smallest step at the sampler clocks | at least 0 ps | 12.0 ps | 14.6 ps | 10.0 ps | extracted |
| delay line largest step at the sampler clocks | at most 25 ps at ss | 20.7 ps | 22.6 ps | 21.1 ps | extracted |
| sampler clock duty at codes 0, 64 and 127 | 47 to 53 % | 50.13 to 50.18 % | 50.23 to 50.42 % | 49.94 to 50.01 % | schematic, extracted line |
| sampler clock duty, 30 mismatch samples, a cold start at code 127 and code 0 from its loop state | 47 to 53 % | 48.40 to 50.52 % |  |  | schematic, extracted line |
| trained window at an estimated 1e-12, at the byte's worst pin | at least 0.35 UI by 150 mV | 0.960 UI, 599 mV | 0.937 UI, 558 mV | 0.973 UI, 642 mV | model, height up to the DAC's range |
| the model's noise-free eye of the same bits | | 0.997 UI, 1200 mV | 0.990 UI, 1140 mV | 0.994 UI, 1260 mV | model |
| jitter (strobe path at the trained code and both transmitters) and noise (input pairs and latch) that the window assumes | above zero | 1.04 ps, 1.59 mV | 1.38 ps, 2.04 mV | 0.69 ps, 1.22 mV | from .noise and the latch's estimate, schematic, extracted line |
| training time from reset | at most 100 us | 33.4 us | 33.4 us | 33.4 us | model |
| even and odd sampler offset difference from the scan, pin 0 | stretch, no limit | 33.3 mV | 36.4 mV | 35.6 mV | model, offsets from the sampler's mismatch run |
| logic bench: failures, cases, time-outs in no-window cases | 0, at least 2, at least 1 | 0, 14, 5 | | | logic on the model |
| outputs unknown after reset, in Icarus | 0 | 0 | | | logic |
| driver switching energy saved by DBI-AC on PRBS data | stretch, at least 12 % | 16.5 % | | | logic |
| route violations through the OpenROAD flow, antenna nets included | 0 | 0 | | | logic, 8,582 cells |
| setup and hold slack at the flow's slow and fast corners, 5 % derate | at least 0 ns | slow +0.380 and +0.303 ns, fast +1.476 and +0.091 ns | | | logic, routed |

The trained codes were dly 27 and vref 31 at tt, dly 41 and vref 31 at ss, and dly 39 and vref 31
at ff, and every lane run reported codes_provisional = 0. The lane compared bits from 12.0, 17.7
and 10.8 ns on, where dcc's trim had settled. The model's own PRBS eye at the same codes, patterns
and compared window gave the model rows. The window comes from the model's statistical eye of
exactly the bits of the model's noise-free eye beside it (254 instants, two whole PRBS7 periods on
both samplers). Its jitter is Gaussian: the strobe path's .noise at the trained code and the DQ and
strobe transmitters' own .noise, in quadrature (0.81, 0.39 and 0.28 ps at tt before the trained
code's taps). Its noise is Gaussian too: the input pairs' .noise and an estimate of the latch and
reset devices' noise referred to the input (0.82 and 1.36 mV at tt, doc/model.md, Sampler noise).
The nine pins take their samplers' offsets from a fixed-seed run of 32 mismatch draws at the DAC
codes nearest 0.3, 0.6 and 0.9 V (pin p the draws 2p and 2p + 1), the logic trains on them, and
the window is taken on every pin at its own Vref code. The rows give the worst pin, pin 5 at every
corner (+39.5 and +35.5 mV at 0.605 V at tt), and the other pins' widths were 0.962 to 0.969 UI
at tt, 0.939 to 0.954 UI at ss and 0.973 to 0.976 UI at ff. Its height stops at the Vref DAC's
range (0.30 to 0.90 V at tt), which is all the logic's scan can see, and the model bench fails
where a pin's window comes out wider or taller than its eye. It is still an estimate from the
devices' noise, not a measured link. It leaves out the supply's noise (every bench has ideal
supplies), crosstalk beyond the two neighbours, and the bench clocks' own jitter, which stands in
for the transmitting die's clock. Training took the same 33.4 us at every corner, because each
tried code gets a fixed number of words. Each mismatch sample starts dcc cold at code 127 and then
runs code 0 from the loop state that code 127 left, one transient each with the samplers as their
pin capacitance, while the runs at each corner step codes 0, 64 and 127 under hold with the 18
sampler instances.

The eye at the sampler input at tt is in doc/plots/eye_tt.png, drawn by `python3 -m spodex.plots
eye` from the tt lane run of the CI run above, the model's bathtubs at tt in
doc/plots/bathtub_tt.png (`make bathtub` on the same run's model folder, at the worst pin), and the training and the
eye scan on the model at tt in doc/plots/training_tt.png and eyescan_tt.png (`make train`).

At tt the energy splits into 0.79 pJ for the DQ transmitter, 0.30 pJ for the DQ receiver (the
StrongARM pair and the Vref ladder's share), and the strobe transmitter's and receive path's
ninths as in doc/budget.md.

The rows that the specification holds on the extracted strobe path (delay line, duty and the slow
corner's eye) are met on the extracted line at every corner. No row of the specification is open.
What is still open is in signoff/pending, which CI prints, and lies outside the configurations'
rows: the logic's cell count against the flow's budget (8,582 against 7,000), the CPU budgets of
the model bench and the mismatch samples, which the CI run above missed, the strobe bench at two
crossed corners, the delay line's largest step at one crossed corner, the DR10 run at ss, and
signoff extract's own netlist, which drops the gate-to-contact capacitance that the project's netlist
keeps. Recorded runs outside CI are in doc/crossed.md (`make crossed`, the crossed corners),
doc/strobe.md (`make dr10`, code steps while the strobe runs) and doc/model.md (`make
lane-quiet`, the lane with quiet aggressors against the model).

| block figure (schematic, extracted line in the strobe path) | tt | ss | ff | budget |
|---|---|---|---|---|
| DQ to DQS launch skew | 2.4 ps | 2.8 ps | 0.9 ps | at most 30 ps |
| far-end 20-80 % edge | 48 ps | 80 ps | 34 ps | under 120 ps |
| sampler decision time, worst over Vref 0.30 to 0.90 V at 20 mV | 242 ps | 331 ps | 203 ps | at most 350 ps |
| sampler, 1 mV past its threshold to a valid level, after either decision | 341 ps | 481 ps | 257 ps | at most 500 ps |
| sampler hysteresis, input-referred | 0.06 mV | 0.63 mV | 0 mV | |
| sampler hysteresis after a rail history, Vref 0.3 / 0.6 / 0.9 V | 0.50 / -1.25 / -1.94 mV | -0.44 / -2.94 / -16.81 mV | 0.63 / -0.63 / 2.25 mV | |
| sampler offset sigma, 32 draws of a fixed-seed mismatch run, Vref near 0.3 / 0.6 / 0.9 V | 18.1 / 25.7 / 52.1 mV | 18.6 / 28.4 / 46.9 mV | 15.7 / 19.3 / 52.9 mV | |
| sampler input noise, input pairs and latch estimate, and their total | 0.82, 1.36, 1.59 mV | 1.01, 1.77, 2.04 mV | 0.64, 1.04, 1.22 mV | |
| sampler aperture after the clock edge | 30 ps | 29 ps | 21 ps | |
| Vref within half an LSB after the jump to code 0, and after one LSB | 59 and 5.5 ns | 82.5 and 7 ns | 46 and 5 ns | 256 and 64 ns of settling words |
| Vref time constant for the model, and ripple at the sampling edges | 14.4 ns, 2.1 mV | 20.0 ns, 1.6 mV | 11.3 ns, 2.6 mV | |
| strobe path delay at code 0, pad crossing to clk_e | 802 ps | 982 ps | 687 ps | |
| random jitter: strobe path at code 0, DQ transmitter, strobe transmitter | 0.81, 0.39, 0.28 ps | 0.97, 0.64, 0.46 ps | 0.31, 0.24, 0.17 ps | |
| dcc settling from a cold start | 6.8 ns | 10.0 ns | 7.7 ns | at most 30 ns |

Every figure above comes from the CI run of c6187e4 (23 December from 17:28 UTC), with the
resized sampler and every leaf's wire loads. The sampler rows are the same as in its runs alone (21:51 to
21:53 UTC, see Samplers and Vref).

## The drawn delay line

The delay line and its converter are one drawn block, dline_d2s, 323 x 138 um (44,575 um2 by
signoff's LVS). `make layout` draws it in Magic from layout/: one Tcl file a leaf, each leaf drawn
once with the kit's own device generators, and layout/dline_d2s.tcl, which tiles them. The 33
buffers run along the top, one level-1 mux sits under each group of four taps, the level-2 muxes
under their groups' middles and level 3 with the fine caps and the converter at the bottom, each
decoder beside the mux it drives. Every route from one mux level to the next is padded to one
length between vss shields, and trim runs between two shields of its own.

![dline_d2s](doc/plots/layout_dline.png)

signoff/dline.toml signs the block off alone: zero DRC errors in the kit's KLayout deck, an LVS
match, capacitance extraction, and a row of its own (block_span, the delay from code 0 to code 127
through line and converter, at least 600 ps at every corner, from the short deck
benches/dline_block.sp). In signoff/spodex.toml dline_d2s names its layout, so the model, lane and
strobe benches all run the extracted line. The netlist they simulate is Magic's extraction with
two changes made by spodex/extract.py. Magic lists each finger of a transistor as a device of its
own, which the kit's model then gives its edge capacitance twice, so the fingers are merged back
into one ng device with their areas and perimeters summed. Couplings under 1 fF are moved to
ground on both their nets. At tt the first change moved the line's span from 2214 to 2063 ps and
the second by 0.1 %. The merged devices keep the kit's pre-layout gate-to-contact capacitance
(pre_layout=1), which Magic's rules do not extract; tests/test_extract.py shows a merged device
equal to the kit's fingered schematic device. signoff's LVS matches the merged netlist to the schematic.

The schematic of the drawn block carries no wiring, because the estimated wire loads are gone, and
the tap MIM (1.6 um) and the fine unit (3.5 x 2.4 um on code0, two 3.4 x 2.4 um plates on code1)
were sized on the extracted line, the fine unit at the sampler clocks. Simulated without its wiring
the line is therefore not monotonic at the sampler clocks: its tap boundary steps are -15 to -38 ps.
The line's own differential output is not what the samplers see. There a fine code slows the
edge as well as delaying it, and the converter and clk_drv add to the delay on a slower edge, so
the rows are read at clk_e and clk_o. At the line's output the boundary steps reach 37 ps at ss.
The routes between mux levels come out within 0.23 fF of each other from level 1 and 0.10 fF from
level 2, and p against n within 1.08 fF (`python3 -m spodex.layout` on the extraction).

| figure | view | tt | ss | ff |
|---|---|---|---|---|
| delay span at the sampler clocks, code 0 to 127 | schematic | 1276 ps | 1478 ps | 1149 ps |
| | extracted | 1982 ps | 2281 ps | 1788 ps |
| smallest step at the sampler clocks | schematic | -30.7 ps | -38.1 ps | -23.7 ps |
| | extracted | 12.0 ps | 14.6 ps | 10.0 ps |
| largest step at the sampler clocks | schematic | 25.0 ps | 32.5 ps | 20.4 ps |
| | extracted | 20.7 ps | 22.6 ps | 21.1 ps |
| sampler clock duty at codes 0, 64 and 127 | schematic | 50.14 to 50.22 % | 50.31 to 50.45 % | 49.97 to 50.07 % |
| | extracted | 50.13 to 50.18 % | 50.23 to 50.42 % | 49.94 to 50.01 % |
| strobe path current | schematic | 9.32 to 9.64 mA | 8.28 to 8.64 mA | 10.47 to 10.95 mA |
| | extracted | 9.25 to 9.28 mA | 8.19 to 8.62 mA | 10.38 to 11.08 mA |
| block area | drawn | 44,575 um2 | | |

The extracted figures come from the CI run of c6187e4 (23 December from 17:28 UTC). The schematic
ones come from `signoff sim --schematic` runs of the delay-line sweep (`python3 -m spodex.bench
dline`, on a scratch configuration with the same corners) and of the strobe bench at each corner, which ended at 16:12 to 16:19
UTC that day. The energy per DQ bit on the extracted line is in the Results table.

## Samplers and Vref

Each pin has an even and an odd sampler, each a complementary-input StrongARM with one
regenerative latch. An NMOS pair decides for Vref above about 0.5 V and a PMOS pair in its own
well below about 0.7 V, and both steer the latch's source nodes, so there is no second latch that
could disagree with the first. Every internal node is reset while the clock is low, and an SR
latch behind isolating inverters holds q for the strobe period. The latch NMOS are 2.6 um wide
with 0.55 um PMOS loads, the input pairs 6 um (NMOS) and 10 um (PMOS), and the clocked sinks
1.6 um. Every internal node carries an estimated wire load (cparasitic, 2 fF on the latch and its
source nodes, 1.5 fF on the tails and 1 fF on the output stage's nodes), and the sheet gives the
length and layer that each assumes.

The sampler bench runs inside the model and lane benches at every corner and in `make crossed`.
The tt, ss and ff rows below come from the model bench of the CI run of c6187e4 (23 December from
17:28 UTC), and the slow-cold row from the bench run alone on the schematic (`python3 -m
spodex.crossed run --bench sampler`, 22 December 23:32 UTC), which still drew 16 samplers at the
pin's Vref code.

| corner | decision time, worst over Vref 0.30 to 0.90 V | 1 mV past the threshold to 80 % / 20 % of vdd | hysteresis | hysteresis after a rail, Vref 0.3 / 0.6 / 0.9 V | offset sigma, 32 draws, Vref near 0.3 / 0.6 / 0.9 V | clock pin capacitance | energy of a decision | input noise, pairs and latch |
|---|---|---|---|---|---|---|---|---|
| tt | 242 ps | 341 ps | 0.06 mV | 0.50 / -1.25 / -1.94 mV | 18.1 / 25.7 / 52.1 mV | 17.7 fF | 215 fJ | 1.59 mV rms |
| ss | 331 ps | 481 ps | 0.63 mV | -0.44 / -2.94 / -16.81 mV | 18.6 / 28.4 / 46.9 mV | 16.9 fF | 162 fJ | 2.04 mV rms |
| ff | 203 ps | 257 ps | 0 mV | 0.63 / -0.63 / 2.25 mV | 15.7 / 19.3 / 52.9 mV | 18.6 fF | 314 fJ | 1.22 mV rms |
| slow-cold (ss, 1.14 V, -40 C) | 320 ps | 430 ps | 0.5 mV | -0.06 / -12.75 / -8.38 mV | 54.4 mV at 0.57 V, 16 samplers | 16.9 fF | 145 fJ | 1.05 mV rms, pairs alone |

The wire loads took the earlier sizes past both limits (373 and 556 ps at ss, 21:11 UTC), and
the resize that brought them back costs about 2 fF of clock load and 35 to 50 % more energy a
decision than the earlier sheet without loads (15.7 fF and 157 fJ at tt, same bench at 21:05
UTC). doc/failures.md (rx_sampler) has the sizes tried. With the resized sampler the lane bench
(`signoff sim signoff/spodex.toml lane --corner C --samples 0`, 22 December 22:04 to 22:15 UTC,
schematic leaves and the extracted line) compared 147, 135 and 147 bits at tt, ss and ff with no
error, with eyes of 1206, 1144 and 1267 mV by 0.986, 0.981 and 0.987 UI and 2.00, 1.74 and 2.36 pJ
a DQ bit. The strobe bench on the same tree (21:59 to 22:01 UTC) kept the duty within 49.76 to
50.42 % and the clock skew within 5.0 ps at the three corners.

The hysteresis is the threshold after a previous 1 less the threshold after a previous 0, found by
bisection to 62.5 uV at Vref 0.3, 0.6 and 0.9 V. The plain column has the previous input 20 mV from
Vref until the clock falls, 500 ps before the deciding edge. In the rail column the previous input
sits at 0 V before a 0 and at vdd before a 1, and leaves the rail as a trained lane's data does: it
reaches the trial input half a UI (250 ps) before the deciding edge, on a linear edge with a
20-80 % time of 34 ps. That is the fastest far-end edge in the block table (ff), and we use it at every
corner because a faster edge holds the rail longer, which gives the larger hysteresis. At ss and
0.9 V the deck gave -9.56 mV with the ss edge of 80 ps instead and -10.56 mV with a 1 ps step
(scratch runs outside the bench, 22 December, 22:04 UTC). A negative figure means that a 1 on the
line lowers the next threshold and a 0 raises it, so a marginal bit tends to repeat the one before
it. The sign is not the same everywhere (ff at 0.9 V is positive). The bench prints each Vref's
figure as sampler_hysteresis_rail_mv and the largest magnitude as sampler_hysteresis_rail_max_mv,
and hands the model all three signed figures, which it interpolates in Vref as it does the offsets.

The timing matters. With the rail held until the clock fell, 500 ps before the edge, the same deck
gave at most 0.38 mV at any corner (runs of 22 December from 21:08 UTC). A trial at ss outside the
bench (21:11 UTC, the rail held until 300 ps before the edge) set the first decision and the input
before the trial apart. At Vref 0.9 V the threshold moved 5.7 to 8.9 mV with that input and 1.2 to
2.0 mV with the decision, so the model moves the threshold of each bit by half the figure either
way with the bit before it on the line. In the byte that bit was decided by the other sampler of
the pin.

In the CI run of c6187e4 the rail deck cost 15.3 to 17.8 CPU seconds a corner
(sampler_rail_cpu_s), and after a rail the input 1 mV past its threshold was valid within 257 ps
(ff) to 479 ps (ss), and within 435 ps at slow-cold in its run alone.

The offsets come from one deck of 32 samplers drawn from the kit's mismatch sections of the
corner with a fixed seed, so every corner sees the same devices, each bisected to 1 mV at the
three codes. Pin p takes draw 2p as its even sampler and 2p + 1 as its odd one, so the eye scan
reads back a real even-odd difference (42.8 mV on pin 0 at tt). The spread is wide for a
StrongARM, because the clocked sinks pull the latch's source nodes down before the pairs have built
much difference (doc/failures.md, rx_sampler), and it doubles near 0.9 V, where the PMOS pair is
off and the NMOS pair alone decides. The trained Vref sits near mid-swing of a 1.1 V eye, so the
byte keeps its margins, but a smaller eye would need larger input pairs.

The latch and reset devices' noise is an estimate, not a simulation of the clocked latch's noise:
kT/C on pa, pb, oa and ob at the release of reset with an allowance of twice as much for the
latch's regeneration, referred to the input by the threshold shift that a known charge on each
pair gives in the bench's own search (doc/model.md, Sampler noise). It is the larger part at every
corner.

rx_vref settles within half an LSB in 7 ns after a one-LSB step at ss and in 82.5 ns after the
jump from mid code to code 0, with both samplers of its pin clocked on PRBS7 as kickback (CI run
above). A Vref trial gets 8 settling words (64 ns), and one after a jump 24 words more, so training
takes 33.4 us. The model's vref_view follows the DAC with a first-order lag at the time constant
that this deck measures at each corner (20.0 ns at ss), and the logic case dr22_vref_lag trains on
a pass region that ends inside the DAC's range within one code of a settled DAC. The 2.7 pF of
decoupling holds the resized StrongARMs' kickback to 1.6 to 2.6 mV p-p at the sampling edges.

## Long runs and planted faults

`make lane-long CORNER=ss` compared 1035 bits at ss on codes trained on the model (dly 41, vref
31), in three runs from different PRBS7 starts, with no error and an eye of 1145 mV by 0.979 UI
(schematic leaves with the StrongARM samplers and the extracted line, run finished 22 December at
07:40 UTC, 50.7 CPU minutes). The model's
bathtubs at tt are in doc/plots/bathtub_tt.png, drawn at the worst pin (pin 5) of the CI run of
c6187e4: 0.960 UI by 599 mV (clipped by the DAC's range) at an estimated 1e-12 with 1.04 ps rms of
jitter and 1.59 mV rms of sampler noise (doc/lane_long.md).

Four slips are planted in copies of the project as [[fault]] entries, each a patch under
tests/faults/ whose first lines say it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| watchdog_cleared_on_retry | the training watchdog is cleared at every retry, so a byte with no window never times out | the logic bench's no_window_timeout row |
| odd_pulldown_narrow | clk_drv's odd pull-down drawn 1.6 um wide instead of 16 um | the strobe bench's duty row at tt, ss and ff (55.5 to 61.0 %) |
| dcc_filters_swapped | dcc's averaging filters take clk_e and clk_o the wrong way round | its own run at tt: the strobe path's duty goes into the model's window, which falls from 0.968 to 0.541 UI |
| select_pullup_via_dropped | the Via1 on each select pull-up of dline_dec left out | LVS of dline_d2s in signoff/dline.toml |

The model fault's run fails once the window loses more than 0.06 UI, the loss that a duty at
either limit of the duty row causes. The figures in the table come from runs of each fault on its
own (`signoff run --only faults` on copies of the configurations, and `signoff sim` at each corner
for the strobe fault). In the CI run above every fault was caught, in 188 s of wall time for the
three of signoff/spodex.toml and 6 s for the layout one.

The release view was run on both configurations on 22 December, on the decks of 6abf551.
`signoff run signoff/dline.toml --release` (16:35 UTC) passed DRC, LVS, extraction, block_span and
its layout fault in 41 s. `signoff run signoff/spodex.toml --release` (from 18:15 UTC, 16.1 minutes
of wall time and 101.4 CPU minutes) met all 29 rows at every corner they name and caught its three
faults in 144 s. Both ended in SIGNOFF PASS with nothing open, so no row stands at a release. The
items on signoff/pending are the project's own budgets, crossed corners and one tool row, which the
configurations do not hold.

## Cost of the sign-off

| bench | what it runs | CPU a run, budget |
|---|---|---|
| lane | its own block benches with a 32-tap table and the Vref settling deck, training, the transistor lane (85 ns) and the model's eye | 15.9, 15.2 and 16.8 min at tt, ss and ff, budget 20 |
| model | its own TX, steps, sampler with its two hysteresis decks, latch noise deck and 32-draw mismatch run at three codes, Vref settling, the full 128-code sweep at both sampler clocks, strobe path at code 0, jitter at code 0 and at the trained code, both transmitters' jitter, training in Verilator, nine windows, scan | 13.5, 12.7 and 14.1 min, budget 10 |
| strobe | dqs_path with 18 sampler loads, one transient stepping codes 0, 64 and 127 under hold | 1.6, 1.3 and 2.0 min, budget 2 |
| strobe, 30 mismatch samples at tt | a cold start at code 127 and code 0 from its loop state, each sample | 25.2 min in all (37 to 75 s a sample), budget 20 |
| logic | 14 cases on the model and the reset test, no corners | 0.6 min, budget 3 |
| flow | the stock OpenROAD flow on the logic (8,582 cells), four routing threads, and the reports at slow and fast | 9.6 min, budget 45 |

These are the figures of the CI run on a clean clone of c6187e4, started on 2026-12-23 at
17:28 UTC (`CI=true bash .ci/run` with no HOME and ../shared beside the clone, timed whole by
/usr/bin/time), with eight runs at a time on 8 cores and nothing else on the machine. Both
configurations ended in SIGNOFF PASS there. No bench reads another's runs: the lane and model
benches each simulate the block decks that their rows stand on. The rows of signoff/spodex.toml
took 18.1 minutes of wall time and its planted faults 3.4 more, and the unit tests 4.4 minutes.
The whole `.ci/run` took 26.6 minutes and 143.8 CPU minutes, inside the 30 and 200 that the
project allows. The benches' own cpu_s add up to 128.4 CPU minutes.

Two budgets were missed in that run, the model bench's and the samples'. Every bench ran about a
quarter slower there than the same decks run earlier that day outside CI: the samples, whose decks
did not change, took 25.2 minutes against 18.9 (16:20 UTC, four at a time), the lane 15.9, 15.2 and
16.8 minutes against 12.3, 11.8 and 12.9, and the model bench 13.5, 12.7 and 14.1 minutes against
11.1, 10.3 and 11.7 (16:00 UTC). The model bench now sweeps all 128 codes at the sampler clocks
with longer holds, 355 ns instead of 297 ns, which took 288 to 365 CPU s a corner in those runs
outside CI against 270 to 300 s before, and its 32-draw mismatch deck took 59 to 63 s. In the three
CI runs of the day before (0401262, d25fa7a and 7007b04, with the sweep read at the line's output)
the model bench took 9.0 to 10.7 minutes and the samples 19.6 to 21.7. Both budgets stand on the
pending list (model_cpu, samples_cpu). Each
sample is two short transients whose length is set by dcc's own settling: the loop rings for
about 20 ns after a cold start, and under mismatch trim settles up to 0.22 V apart at codes 0 and
127, so the second run must resettle too (doc/strobe.md, Solver options and quiet starts).

What was done about it, each step measured on its own:

| step | effect |
|---|---|
| the other pins' sixteen samplers as two instances with m=8 | lane transient a third shorter, clock edges within 0.46 ps |
| a faster dcc with a hold input, so the strobe bench and the lane start it cold and read it within 16 to 17 ns | strobe run from 7.9 to 9.6 down to 2.3 to 3.6 CPU min, lane transient from 97 to 85 ns |
| operating points straight to source stepping (gmin stepping fails at every corner) | 26 s down to 7 to 13 s a deck |
| trtol=14 in the lane, trapezoidal integration in the TX and steps decks, holds of two and a half periods for fine-cap codes in the sweep | lane time points 17 % fewer, TX 36 % and steps 27 % cheaper, sweep 355 ns against 400 ns with three-period holds for fine-cap codes |
| mismatch samples on lumped sampler loads at a 20 ps step limit | 77 to 110 instead of 152 to 180 CPU s a sample, duty within 0.07 % on the sample compared |
| the Vref line as one dc sweep, KLU in the sampler timing, Vref settling and sweep decks, a 24 ns Vref step hold, source stepping in the TX deck, only the written vectors kept in the sweep | model bench 6 to 13 % cheaper at the three corners in runs side by side with f087a12, every figure within 0.5 ps, 0.1 % or 0.5 mV (Design failures, Bench cost) |
| KLU and no plain Newton operating point in the strobe bench's stepped deck, no plain Newton operating point in its cold-start deck | nominal strobe bench 7 to 10 % cheaper, samples 2 %, duty within 0.003 % (doc/strobe.md) |
| tried and dropped: tmax 20 ps or trapezoidal integration in the lane, KLU in the lane and the cold-start deck, gear, looser reltol or trtol, shorter reads and holds, strobe sources without breakpoints, a quiet dcc start | edges moved by up to 6.7 ps, a figure moved past its tolerance, an operating point was lost, or no gain (doc/failures.md, doc/strobe.md) |

Most of what is left is device evaluation in the 33 running taps, the 18 sampler loads and the
static Vref ladder, and the strobe bench's 16 ns wait after each release of hold (doc/strobe.md).

## Blocks

Every leaf is an xschem schematic on the kit's 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos), rppd
and cap_cmim, drawn as a circuit with the reasons for its sizes beside the devices. Outside the
drawn block the leaves are simulated with junction areas from the kit's pre-layout rule and wire
loads estimated with cparasitic. The leaves of dline_d2s carry no wire loads, because the benches
simulate its extraction. The levels above are hand-written SPICE.

| block | kind | function |
|---|---|---|
| ck_split | leaf | local clock buffer giving ck and ckb within 3 ps of each other |
| ser_mux2 | leaf | pass-gate 2:1 mux, d1 held in a latch for half a period |
| ser8 | SPICE | seven ser_mux2 (8:4:2:1) with a ck_split each. ck250, ck500 and ck1g must have their rising edges aligned, as every lane bench drives them. d7 to d0 change after the ck250 rising edge (0.3 ns after it in the lane), and d0 leaves first, 7 UI plus clock-to-q after that rising edge |
| tx_predrv | leaf | tapered inverters with break-before-make pull-up and pull-down drives |
| tx_drv | leaf | unterminated push-pull driver, 40 ohm each way at tt |
| dqs_drv | leaf | the DQ predriver and driver drawn twice, fed in tx_dqs by two replica ser_mux2 of ser8's last stage |
| rx_sampler | leaf | complementary-input StrongARM: NMOS and PMOS input pairs sum into one regenerative latch, so that any Vref from 0.30 to 0.90 V resolves; every internal node is reset in the low phase, and an SR latch holds q for the strobe period |
| rx_vref | leaf | rppd ladder 2.8 um wide (81 uA at tt), 63 equal units between the 64 taps drawn as one instance array and 31.5 units at each end, with a tree of 6 um transmission gates driven by its own code inverters, 0.30 to 0.90 V at 1.2 V, 2.7 pF of cap_cmim |
| cml_bias | leaf | replica-biased tail line for every CML stage, so the swing tracks the rppd loads |
| dqs_rx | leaf | CML receiver with rppd dividers from each pad, input common mode near 0.9 V |
| cml_buf | leaf | rppd-loaded CML buffer, 0.2 mA tail, 0.5 to 0.56 V swing a side |
| cml_mux4 | leaf | one-hot 4:1 CML mux with neutralizing pairs |
| cml_fine | leaf | switched cap_cmim on both outputs behind 1.6 um switches, 3.5 x 2.4 um on code0 and two 3.4 x 2.4 um plates on code1, sized at the sampler clocks so that the three fine steps and the tap boundary each come near a quarter tap |
| dline_dec | leaf | 2:4 one-hot decoder, supply-gated in a chain so only muxes on the selected path switch |
| cml_d2s | leaf | differential to single-ended converter, gain 7.9, with a trim input |
| dline_d2s | SPICE, drawn | 32 taps and a dummy, 11 muxes in three levels, cml_fine and cml_d2s; code[6:2] picks the tap, code[1:0] the fine units. Drawn in Magic and simulated from its extraction |
| dcc | leaf | rppd and cap_cmim averages of clk_e and clk_o into a degenerated pair that charges the trim through a 2 kohm zero in series with its 55 fF integrator, settling in 7 to 10 ns; hold high keeps the trim |
| clk_drv | leaf | complementary CMOS drivers for nine even and nine odd samplers and the spine |
| dqs_path | SPICE | dqs_rx, dline_d2s, clk_drv, dcc and cml_bias, with dcc's hold brought out |
| tx_dq, tx_dqs, rx_dq | SPICE | one DQ pin's transmitter, the strobe transmitter, one DQ pin's Vref DAC and samplers |
| chan_4mm | model | three coupled traces, 40 RLGC sections with skin and dielectric branches, 200 fF at each end |

| spodex_ctrl | logic | top: registers, sequencer, searches, DBI, PRBS, gearbox, word alignment, and dcc_hold around every delay-code change |
| seq | logic | reset, delay search, Vref search, second delay search, done, with a watchdog at 96 us |
| dly_search | logic | coarse pass over 32 taps, fine pass around the edges of the longest run, centre of the run |
| vref_search | logic | every pin's Vref code stepped at the trained delay, centre of each pin's pass region |
| prbs_gen, prbs_chk | logic | PRBS7 on every pin from one shared state, each pin a fixed shift of it, and one self-seeded checker for each sampler that counts words with a wrong bit |
| dbi_enc, dbi_dec | logic | DBI-AC over the eight DQ bits of each beat, the one-bit choice chain composed as a parallel prefix |
| gearbox, word_align | logic | the transmit word registered on clk_word and handed out as two bytes a pin at 250 MHz, and one common bit slip found on DQ0 and applied to the eight DQ pins after DBI decoding |
| regs | logic | CTRL, STATUS, DLY, VREF0-8, ERR0-8 and SCAN |

The logic runs on clk_word at 125 MHz. A code passes only where both checkers of every pin locked
to a nonzero PRBS7 state and counted no errored word, so a dead or stuck pin never passes (a
checker fed zeros locks to the all-zero state). The delay search
also ends a passing run where the received PRBS phase changes, so a gap narrower than one tap
cannot join two eyes. After the last delay search a marker on DQ0 sets one bit slip for every pin,
which is applied after DBI decoding (all pins share the slip, so a DQ beat and its DBI bit stay
paired), and user words arrive unrotated. A delay-code change can cut or stretch one
sampler clock pulse, so the logic raises dcc_hold one word before the new code reaches the line
and drops it four words after the last change, and dcc keeps its trim meanwhile. With no window at all, the sequencer retries
with every Vref at the lower and then the upper quarter point until the watchdog ends training at
96 us with STATUS.timeout and STATUS.fail set.

| address | register | fields |
|---|---|---|
| 0x00 | CTRL | 0 start, 1 dbi_en, 2 prbs_en, 3 force_codes, 4 scan_en, 5 retry_upper_first |
| 0x04 | STATUS | 0 done, 1 fail, 2 timeout, 7:4 phase, 11:8 bit slip, 12 scan done |
| 0x08 | DLY | 6:0 trained code, 22:16 override |
| 0x0C to 0x2C | VREF0 to VREF8 | 5:0 trained code, 21:16 override |
| 0x30 to 0x50 | ERR0 to ERR8 | 15:0 even sampler errors, 31:16 odd sampler errors, each the words with a wrong bit, saturating at 255 |
| 0x54 | SCAN | 6:0 delay code, 13:8 Vref code, 19:16 log2 of checked words, 31 done |

The model (spodex/linkmodel.py, spodex/stateye.py) takes its parameters from the block benches at
the corner being judged and writes them to a parameter file that the real-number views in model/
read, so the logic trains on the eye that the Python model predicts. doc/model.md gives its
equations and files. The logic trains in Verilator, because one training took 137 CPU s in
Icarus, and the reset test runs in Icarus.

## Set-up

The project needs the machine's ngspice 45, xschem, Magic, KLayout with its Python module
(`$PYTHON_EXE`), Icarus Verilog 13, Verilator, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and matplotlib, and `signoff`, the
sign-off command installed on this machine. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make lane CORNER=ss` | netlists every leaf and runs the lane bench at one corner (`signoff sim`) |
| `make model CORNER=ss` | the model bench at one corner |
| `make train CORNER=tt` | the logic trained on the model, with doc/plots/training_tt.png and eyescan_tt.png |
| `make eyescan CORNER=tt` | the built-in eye scan after training, an error map a bit |
| `make crossed` | the block benches at the crossed corners, recorded in doc/crossed.md |
| `make dr10` | delay code steps while the strobe runs at ss, recorded in doc/strobe.md |
| `make layout` | draws dline_d2s in Magic into build/layout/, extracts it through `signoff extract` and writes the netlist that the benches simulate |
| `make plots` | redraws doc/plots/layout_dline.png from the layout, and the channel and eye plots |
| `make lane-quiet CORNER=tt` | the lane with both aggressors held low against the model without crosstalk, outside CI |
| `make lane-long CORNER=ss` | the lane on trained codes over three PRBS7 starts side by side, at least 1016 bits, recorded in doc/lane_long.md |
| `make bathtub CORNER=tt` | the model's bathtubs at the trained codes of a model run, doc/plots/bathtub_tt.png |
| `make flow` | the logic through the kit's stock OpenROAD flow into build/flow, then its route violations and its slack at the slow and fast corners |
| `make budget` | the energy and timing budget from a finished `signoff run` (doc/budget.md) |
| `make datasheet` | doc/datasheet.md from the tables of a finished `signoff run` on each configuration |
| `make check` | the test command: netlists and layout, unit tests, then `signoff run` on every configuration in signoff/ |

`make train` and `make eyescan` use tests/cases/params_tt.txt at tt, which a model bench run at tt
wrote, and the parameter file of a `make model` run at other corners.
`.ci/run` installs what the project uses and then calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic and symbol each, with the reasons for sizes beside the devices |
| spice/ | hand-written SPICE levels above the leaves: ser8, tx_dq, tx_dqs, rx_dq, dline_d2s, dqs_path |
| layout/ | the Magic script of the drawn delay line, one file a leaf and dline_d2s.tcl for the block, and its GDS fix-up |
| channel/ | chan_4mm, the interposer model (three coupled traces, 40-section RLGC ladder with skin and dielectric branches) |
| benches/ | ngspice deck templates, the crossed-corner and DR10 configurations, and behavioural stand-ins used only to prove the lane bench |
| spodex/ | Python: the bench script that signoff runs, block benches, measurements, the model, the logic's runner and plots |
| rtl/ | the logic in SystemVerilog |
| model/ | real-number SystemVerilog views of the byte that read the model's parameter file |
| signoff/ | the configurations (spodex.toml for the byte, dline.toml for the drawn block), the locked limits and the pending list |
| tests/ | unit tests, the logic's testbenches (logic/), cases/ (inputs written here), fixtures/, faults/ |
| doc/ | model, design review, design failures, crossed corners, strobe bench and plots |
