# Strobe receive path bench

## dcc

dcc averages clk_e and clk_o through two RC stages each (2.1 kohm and 55 fF, a 0.11 ns pole per
stage) and compares the two averages in an NMOS pair with 1.6 kohm source degeneration and a PMOS
mirror load. The output current drives trim, which moves cml_d2s's output centre. Trim carries
about 90 fF of route (an estimated 44 fF from dcc to the line's trim pin and the 47 fF inside the
line's extraction), and a 55 fF cap_cmim behind 2 kohm (RZ) integrates beside it. RZ lifts trim
above the integrator while the output slews, so a cold start at code 127 turns back sooner. Raising hold parks the transconductor's output on the mirror's diode node
x, so the loop stops integrating and trim keeps its charge. The logic raises hold one word clock
(8 ns) before it changes the delay code and drops it four word clocks (32 ns) after the last
change, so dcc does not answer the pulse that a code step cuts or stretches. In training each
tried code is held for 24 words (8 to settle and 16 checked), so hold falls three words before the
checked words begin and dcc has settled at the tried code by then.

| pin | direction | function |
|---|---|---|
| clk_e, clk_o | in | sampler clocks from clk_drv |
| hold | in | high freezes trim |
| trim | out | cml_d2s's centre control |
| vdd, vss | supply | 1.2 V core supply |

The first loop had two 0.4 ns filter stages, 294 fF on trim and a 35 uA tail, and took 12 to 21 ns
to settle from a cold start. The new one settles in 5.6 to 9.8 ns in the bench. The price is
ripple. With 0.11 ns filter poles the pair sees about 1 to 1.5 V peak to peak of 1 GHz ripple and is
driven far beyond its linear range every period. The ripple is symmetric at 50 % duty, so this
compresses the loop gain near lock without moving the lock point, and the settled duty stays within
0.25 % of 50 % at every corner below. The compressed gain shows as a tail of 2 to 3 ns after the
fast part of a cold start.

Trim carries 40 to 130 mV peak to peak of ripple. It repeats every period, so it adds no jitter,
but hold freezes trim wherever the ripple stands. In the bench's runs trim froze 20 mV under its
running mean at tt and 45 mV under it at ff, which moves the duty by 0.4 to 1.1 % while hold is
high. After release the loop overshoots by about as much again and needs 6 to 7 ns to come back
within the settling test. Two other hold circuits were tried and dropped:

- Cutting the tail current does not hold at all. The gate charge of x then drains into trim through
  the mirror and moves trim by about 0.3 V within a few ns.
- A resistor in series with the integrator capacitor damped the loop better at ff_wcs_passives
  (4.7 ns against 9.7 ns), but it put 0.2 to 0.4 V of ripple on trim, and hold then froze trim
  up to 70 mV off. That was before trim carried its route. With the route's 90 fF on trim, RZ is
  back (Design failures, cml_d2s, dcc and clk_drv).

The table below is from the loop before RZ and the wire loads. Cold starts of dqs_path at code 0 with lumped sampler loads (9 times 17 fF a phase), 20 ps maximum
step and 20 ns of transient were run outside the bench on the schematic, one corner at a time. The
settle time runs from the strobe's first edge until the duty stays within 0.5 % of its final value.

| corner | settle (ns) | final duty (%) | trim ripple (mV pp) | pair input ripple (V pp) |
|---|---|---|---|---|
| tt | 5.7 | 49.92 | 73 | 1.23 |
| ss | 8.8 | 50.06 | 38 | 0.95 |
| ff | 6.6 | 49.80 | 130 | 1.54 |
| slow_cold | 10.8 | 50.07 | 38 | 1.00 |
| fast_hot_low | 6.6 | 49.97 | 82 | 1.32 |
| ss_bcs_passives | 9.8 | 50.24 | 57 | 1.32 |
| ff_wcs_passives | 9.7 | 49.93 | 86 | 1.11 |

The loop is stable everywhere, but it is least damped at ff_wcs_passives and slow_cold, where the
duty undershoots to 44.6 and 49.0 % before it settles. Both are -40 C corners. The aim of well
under 10 ns is met at tt, ff and fast_hot_low only.

## Bench

The strobe bench (`python3 -m spodex.bench strobe`, spodex/strobe.py) drives dqs_path from a
differential source behind 50 ohm with 80 ps edges and loads clk_drv with its 18 samplers, as one
rx_sampler instance with m=9 on clk_e and one on clk_o. The delay code and hold come from 1 kohm
sources with 50 ps edges. One transient (benches/strobe_steps.sp) starts dcc cold at code 0 with
the loop running, then steps the code to 64 and to 127 while the strobe runs.

For each step, hold rises as the previous read window closes and the code changes a quarter period
later, with the strobe pad high. Hold falls a whole number of periods after it rose, as the word
clock makes it do, and at least 1.5 ns after the step, once the cut or stretched pulse has left the
filters. The loop then gets 11 ns to recentre after the step to 64 and 16 ns after the step to
127, and the code is read over the next four strobe periods. Code 0 is read over the four periods that end 16 ns after the strobe starts. The loop had
8 ns until the fine unit grew. The step from 64 to 127 switches in every fine cap, and on the
extracted line at ss the duty then swung out to 54.4 % after release and still moved 0.28 % over a
window that ended 12 ns after it. At tt and ff, where both holds pass, the 16 ns runs read the
duties at codes 64 and 127 within 0.005 % of the 8 ns runs, the delays within 0.14 ps, the skew
within 0.01 ps and the trim drift within 0.15 mV (Results, extracted line).

A read window passes only if the period duties in it move by less than 0.1 % from its first period
to its last (least-squares slope times the window). A run that fails this stops with an error and
prints no duty, so a duty is never taken from a loop that is still moving.

| figure | meaning |
|---|---|
| duty_pct | clk_e high time over its period at vdd/2, once per code, judged by the rows duty and duty_mismatch |
| strobe_delay_ps | pad crossing to clk_e rise, once per code |
| dcc_trim_drift_mv | change of trim's period mean across the read window, once per code |
| clk_skew_ps | worst clk_e edge to the opposite clk_o edge over the three windows |
| dcc_settle_ns | strobe start until the duty of the cold start (code 0, code 127 in a mismatch sample) stays within 0.5 % of its read value |
| strobe_supply_ma | dqs_path supply current, once per code |
| cpu_s | CPU time of the run's ngspice process |

The read window shows the delay only within a period. At code 0 the whole periods come from the
cold start, where the first clk_e rise follows the strobe's first rise. At codes 64 and 127 the
nominal run leaves one strobe pulse out 0.75 ns after the step and keeps hold up until at least
4 ns after the strobe resumes. The last clk_e period longer than 1.5 periods before hold falls is
that gap, and its start gives the whole periods.

A mismatch sample is two runs with lumped sampler loads at a 20 ps step limit, the strobe
starting at 0.2 ns. Code 127 starts cold and is read over the four periods ending at 21.2 ns
(21 ns of strobe, as before). Code 0 then starts from code 127's loop state: trim, both averaging
nodes and both filter nodes are set by .ic lines to their means over the last clk_e period of the
first run, and hold stays high until 2.2 ns, so trim keeps its value while the strobe crosses the
line and the averaging nodes, which collapse to the rails meanwhile, catch up. Code 0 is read over
the four periods ending at 16 ns. Under mismatch trim settles up to 0.22 V apart at the two codes
(0.61 and 0.39 V in tt sample 11), so the second run still has to resettle, and the state start
saves less than DR16 hoped. dcc_settle_ns of a sample comes from the cold start alone.

The operating point goes straight to source stepping (`gminsteps=0 noopiter`), because the plain
Newton solve and both gmin steppings fail on these decks before source stepping succeeds. That
takes about 7 s instead of 26 s at tt. The stepped deck solves with KLU, which gives the same
figures as the default solver in less time. The cold-start deck keeps the default solver, because
under KLU source stepping failed in one mismatch sample. It puts 10 Gohm from every node to ground,
since one sample failed its operating point at 1 Tohm (doc/failures.md, Strobe bench).

simulate_code runs one cold start at one code with lumped loads for 22 ns (18 ns before, 37 ns
before that) and reads the last four periods with the same settling test. The model and lane
benches use it for the path delay and duty at code 0. At 18 ns the extracted line at ss failed the
test by 0.106 %, because the duty undershoots to 49.89 % near 14 ns and creeps back to 50.16 % over
the next 10 ns. A quiet start, which would be read at 18 ns, was tried and dropped because the
planted dcc fault then stops the bench instead of narrowing the model's window (Cost, attempt 22).

We checked the longer read on one cold start at code 0 per corner, 24 ns long and read at every
whole ns from 16 to 24 (`signoff sim` on a scratch configuration of the strobe path's cells with
spodex.strobe.cold_start, extracted line, 22 December 04:12 to 04:20 UTC). At tt and ff the figures
at 22 ns agree with those at 18 ns within 0.01 % of duty and 0.5 ps of delay.

| corner | trend at 18 ns (%) | trend at 22 ns (%) | duty at 18, 22 ns (%) | delay at 18, 22 ns (ps) |
|---|---|---|---|---|
| tt | 0.008 | -0.005 | 49.944, 49.941 | 805.0, 805.2 |
| ss | 0.106 | 0.039 | fails, 50.139 | fails, 985.9 |
| ff | 0.003 | 0.002 | 49.732, 49.734 | 689.5, 690.0 |

## Results, schematic view

Runs of `signoff sim` on the bench alone with the schematics of the leaf cells, three runs at once
on a machine shared with other simulations.

| corner | duty at 0, 64, 127 (%) | delay at 0, 64, 127 (ps) | trim drift (mV) | skew (ps) | dcc settle (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 49.99, 50.00, 49.97 | 634, 1536, 2429 | -0.05, 0.7, 0.3 | 2.5 | 5.6 | 202 |
| ss | 50.02, 50.11, 50.07 | 792, 1858, 2915 | -3.1, 0.4, -0.5 | 2.7 | 9.8 | 160 |
| ff | 49.80, 49.84, 49.76 | 535, 1326, 2104 | -0.4, 0.4, 0.6 | 2.6 | 6.5 | 225 |

On the extracted line, the 30 mismatch samples at tt (`signoff sim ... strobe --samples 30`, eight
at a time, started 21 December at 14:57 UTC) all passed the settling test. Code 0 is read over the
four periods ending at 18 ns and code 127 over those ending at 22 ns, at a 20 ps step limit, with
the samplers as their 17 fF pin capacitance (the double-tail sampler's; the StrongARM's clock pin
reads 15.7 fF at tt, so the lumped load now errs on the heavy side). Their 60 duty figures lie between 48.06 and 50.43 %
and a sample cost 77 to 110 CPU s. With the 18 sampler instances and both codes read at 22 ns, a
run at 14:36 UTC gave 48.07 to 50.46 % for 152 to 180 CPU s a sample. The older figures below are from the stepped
samples on the schematic line.

The 30 mismatch samples at tt (`--samples 30`, seeds 1 to 30, three at a time) all passed the
settling test. Their 90 duty figures lie between 48.83 and 50.91 % (mean 49.85 %, standard
deviation 0.37 %), which is 0.33, 0.34 and 0.43 % at codes 0, 64 and 127 taken alone. The trim
drift over the read windows lies between -1.0 and 2.2 mV, dcc settles in 5.6 to 8.7 ns, the code 0
delay is 623 to 649 ps and the skew 1.1 to 5.0 ps. The nominal run of that command is the tt row
above.

## Results, extracted line

Runs of `signoff sim signoff/spodex.toml strobe --corner C --samples 0` with the drawn line's
extraction and the fine unit of 22 December, 16 ns after each release, started 22 December between
04:29 and 04:36 UTC. The 8 ns column is the same command before RESETTLE changed (04:20 to 04:24
UTC), which stopped at ss.

| corner | duty at 0, 64, 127 (%) | delay at 0, 64, 127 (ps) | trim drift (mV) | skew (ps) | dcc settle (ns) | CPU (s) | duty at 64, 127 with 8 ns (%) |
|---|---|---|---|---|---|---|---|
| tt | 49.95, 49.94, 49.91 | 804, 1804, 2820 | -0.65, 0.02, 0.00 | 2.4 | 6.8 | 124 | 49.944, 49.908 |
| ss | 49.95, 50.15, 50.11 | 982, 2130, 3299 | -2.8, -0.02, 0.77 | 2.7 | 10.0 | 107 | stops at 127 (0.28 %) |
| ff | 49.73, 49.71, 49.61 | 688, 1590, 2509 | -0.06, -0.01, -0.03 | 2.5 | 6.7 | 141 | 49.705, 49.608 |

## Results, dcc with its wire loads

Runs of `signoff sim signoff/spodex.toml strobe --corner C --samples 0 --out build/try/...` with
the extracted line and dcc's schematic with its wire loads, RZ and the 55 fF C5, started 23
December between 00:20 and 00:21 UTC, three at a time on a machine shared with other simulations.
The trend column is the least-squares duty trend over each read window, which the bench holds to
0.1 %.

| corner | duty at 0, 64, 127 (%) | trend at 0, 64, 127 (%) | delay at 0, 64, 127 (ps) | trim drift (mV) | skew (ps) | dcc settle (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 50.21, 50.21, 50.18 | +0.033, -0.002, +0.001 | 803, 1803, 2819 | -0.89, 0.05, 0.00 | 3.6 | 6.8 | 65 |
| ss | 50.22, 50.44, 50.41 | +0.043, -0.004, -0.054 | 982, 2130, 3298 | -2.3, 0.11, 1.0 | 5.0 | 10.0 | 53 |
| ff | 49.95, 49.93, 49.86 | -0.003, 0.000, 0.000 | 688, 1591, 2510 | -0.04, 0.01, 0.01 | 4.1 | 7.7 | 74 |

The same command on the tree before the change (dcc without loads, 96 fF on trim) took 67, 55 and
99 CPU s at tt, ss and ff (22 December 23:36 UTC and 23 December 00:44 UTC) and gave duties 0.01
to 0.10 % lower. The 30 tt mismatch samples (`--samples 30 -j 3`, 00:24 to 00:32 UTC) all passed,
their 60 duties between 48.60 and 50.82 % (sigma 0.45 %), dcc settling in 10.8 to 13.8 ns. They
took 22.2 CPU minutes (36.9 to 54.2 s a sample), against 20.3 minutes (35.3 to 48.8 s) for the tree
before the change in a run right after (00:32 to 00:40 UTC). The two runs wrote the same number
of time points to within 0.02 % in all, so the difference is mostly the machine's load. Sample 3's
cold start at code 127 from both trees, run side by side outside signoff with ngspice's rusage
(00:47 UTC), took 1456 time points each, 5407 against 5404 transient iterations and 25.5 against
26.5 s.

The lane at tt with this dcc (`signoff sim signoff/spodex.toml lane --corner tt --samples 0`, 00:43
to 00:56 UTC, schematic cells and extracted line) compared 147 bits with no error, with an eye of
1206 mV by 0.986 UI, 2.00 pJ a bit and the model within 0.48 % in height and 2.06 % in width, for
753 CPU s. With the planted filter fault applied to a copy of this tree, `python3
tests/faults/model_window.py` (00:43 to 00:44 UTC) read a duty of 28.35 % and a window of 0.537 UI
against 0.965 UI, so the fault is still caught.

## Cost

With 16 ns after each release the nominal run simulates 68 ns, and on the extracted line it cost
107 to 141 s (Results, extracted line), over the bench's 2 CPU minutes at tt and ff. The figures
below are older, from the schematic line. The nominal run
simulated 52 ns and cost 200 s at tt, and a mismatch sample simulates 44 ns and costs 147 to 178 s
(mean 163 s), so the 30 samples take 82 CPU minutes. All CPU figures here were taken on a machine
shared with other simulations, at a load average of 4 to 6 on its eight cores. The earlier bench
cost 475 to 563 s a run. These were the attempts, each a `signoff sim` run on this bench:

| attempt | change | result |
|---|---|---|
| 1 | earlier dcc, holds of 34, 28 and 28 ns, cold starts for the whole periods | 475 to 563 s, passes |
| 2 | dcc with a series resistor on the integrator, hold cutting the tail, code 0 read at 14 ns, 1.5 ns after each release | trim rose 0.35 V while held, tt fails |
| 3 | as 2 with the output parked on x | hold freezes trim up to 70 mV off, tt, ss and ff fail the settling test |
| 4 | dcc of this page, as 3 otherwise | tt fails at code 0 (0.11 %), ss and ff at code 64 (0.12 and 0.50 %) |
| 5 | code 0 read at 16 ns, 6.5 ns after each release | nominal passes in 161 s (tt), 130 s (ss) and 178 s (ff), 3 of the first 5 samples fail at code 127 (0.11 to 0.17 %), the others cost 108 and 118 s |
| 6 | as 5, hold for whole periods, 4 ns after release | nominal and two samples fail at code 64 (0.13 to 0.24 %) |
| 7 | as 6, 8 ns after release | passes at every corner and in every sample, 202, 160 and 225 s nominal (tt, ss, ff), 147 to 178 s a sample |
| 8 | as 7 on the extracted line with the larger fine unit | ss fails at code 127 (0.28 %), tt and ff pass in 104 and 108 s |
| 9 | as 8, 16 ns after release | passes at tt, ss and ff in 124, 107 and 141 s |

The transient takes at most a 20 ps step. The nominal tt deck of the table above was run once more
outside the bench with a 10 ps step: the duties moved by at most 0.04 % (50.03, 50.02 and 49.99 %),
the delays by at most 7 ps, the skew from 2.5 to 2.1 ps and the settling not at all, while the run
took 256 CPU s instead of 202 s and 5864 time points instead of 3674.

The 16 ns after each release are the loop's answer to the error that hold froze into trim. We expect
that a hold which kept trim at its running mean would let the read start about 1.5 ns after
release. That would take about 29 ns off the nominal run, which has two such steps. This was not
tried.

### Cost on 22 December

Each new run below was made beside a run of the unchanged tree (commit 166a220), so both saw the
same load. Nominal: `signoff sim signoff/spodex.toml strobe --corner C --samples 0` with the
extracted line, both trees at once, 08:19 to 08:24 UTC, about 1.5 load on eight cores.

| corner | CPU s before, after | largest change of a figure |
|---|---|---|
| tt | 71.7, 75.0 | duty 0.008 %, delay 0.05 ps, trim drift 0.22 mV, supply 0.004 mA, skew and settle none |
| ss | 67.1, 58.8 | duty 0.002 %, delay 0.05 ps, trim drift 0.10 mV, supply 0.003 mA, skew 0.007 ps, settle none |
| ff | 86.1, 73.0 | duty 0.0005 %, delay 0.05 ps, trim drift 0.002 mV, supply 0.005 mA, skew 0.001 ps, settle none |

The nominal run now simulates 63.2 ns instead of 68.2 ns. Code 0 is unchanged because its part of
the run is. The tt pair shows how far CPU time moves between two runs of nearly the same deck.

Mismatch samples: `signoff sim signoff/spodex.toml strobe --corner tt --samples 30 -j 2 --out
build/try/strobe_samples`, the unchanged tree from 07:21 UTC (load 3 to 7) and the new one from
07:48 UTC (load 4 to 7). The 30 samples took 26.7 CPU minutes before (42.5 to 68.2 s a sample)
and 19.4 after (34.4 to 47.4 s). Every sample passed the settling test. The duty at code 127 moved
by at most 0.0007 % and at code 0 by at most 0.028 % (sample 27), the delay by at most 0.14 ps,
the supply by at most 0.013 mA, and dcc_settle_ns not at all.

| attempt | change | result |
|---|---|---|
| 10 | code 127 of a sample from code 0's loop state, released at 4.2 ns | samples 11 and 16 pass at 18 ns (trend 0.074 and -0.062 %), within 0.004 and 0.066 % of the cold read; at a 30 ps step sample 11 moved 0.114 % |
| 11 | code 0 from code 127's loop state, released at 2.2 ns | samples 11 and 16 pass at 16 ns (trend 0.002 and -0.014 %); kept |
| 12 | 25 ps step limit, nominal | ss code 64 moved 0.10 %, delays up to 3.3 ps; dropped |
| 13 | 30 and 40 ps step limit, sample 11 at code 0 | 0.003 and 0.14 % of duty for 9 and 21 % less CPU; dropped |
| 14 | 11 ns after release at code 64 | kept, figures as in the table above |

### Solver options and quiet starts

The stepped deck now solves with KLU, and both decks skip the plain Newton solve of the operating
point (`noopiter`). We also tried quiet starts and shorter records, and dropped them. In a quiet
start hold is high from the operating point, .ic lines put trim and dcc's averaging and filter
nodes (e1, ve, o1, vo) at vdd/2, and hold falls once the strobe's first edge has crossed the line
and the averaging nodes follow the clocks. With the loop locked, every one of these nodes sits near
mid-rail (trim within about 0.2 V of it under mismatch), so the loop starts from a small error
instead of slewing from the rails, and it needs no earlier run.

The later runs of 22 December were made with the unchanged tree (commit f087a12) in a second clone
beside the new one, both at once, while another bench used the rest of the machine (load 4 to 7).
Nominal: `signoff sim signoff/spodex.toml strobe --corner C --samples 0`, extracted line, ss and ff
from 17:30 UTC and tt from 17:33 UTC.

| corner | CPU s before, after | largest change of a figure |
|---|---|---|
| tt | 73.1, 67.7 | duty 0.0004 %, delay 0.001 ps, trim drift 0.0023 mV, supply 0.0003 mA, skew 0.020 ps, settle none |
| ss | 61.1, 55.1 | none in the six printed digits |
| ff | 82.1, 74.2 | none in the six printed digits |

Mismatch samples: `signoff sim signoff/spodex.toml strobe --corner tt --samples 30 -j 2`, both
trees from 17:15 UTC, two runs each at once instead of three so that the pair kept to four. The 30
samples took 21.9 CPU minutes before (37.6 to 58.2 s a sample) and 21.5 after (36.8 to 50.3 s).
Every sample passed the settling test in both. The duty moved by at most 0.003 % (sample 4, code
127), the delay by at most 0.01 ps, the supply by at most 0.0006 mA, the skew by at most
0.0014 ps and dcc_settle_ns not at all.

KLU at the crossed corners: `signoff sim benches/crossed.toml strobe --corner C --samples 0` for
both trees at once (17:37 to 17:42 UTC). Every operating point was found. At slow_cold and
fast_hot_low both trees print the same figures, and at ff_wcs_passives and ss_bcs_passives both
stop at code 0 with the same trend over the read window (0.236 and -0.121 %).

simulate_code was also tried from a quiet start, released 2 ns after the strobe starts and read at
18 ns. Each tree's own simulate_code ran at code 0 on the corner netlists of
those runs (17:33 to 17:36 UTC). Below, the old figures are the cold start read at 22 ns and the new
ones the quiet start.

| corner | CPU s before, after | duty before, after (%) | delay before, after (ps) |
|---|---|---|---|
| tt | 33.5, 25.1 | 49.942, 49.945 | 805.21, 805.02 |
| ss | 26.3, 21.1 | 50.128, 50.149 | 985.85, 985.94 |
| ff | 34.6, 28.3 | 49.733, 49.731 | 689.98, 689.48 |

At ss the cold read still moved 0.039 % over its window and the quiet one 0.007 %. Read on to 24 ns,
the quiet start at ss stays between 50.148 and 50.153 %, so the 0.021 % between the two reads is
mostly the cold start's own tail. The planted fault with dcc's filters swapped (`python3
tests/faults/model_window.py` on a patched copy, 17:45 UTC) then no longer gave its narrowed
window. From mid-rail the loop, whose feedback has the wrong sign, leaves its balance point only
slowly, and its duty still moved 4.2 % over the window at 18 ns, so the bench stopped. From the
cold start it runs to the rail, and with the final decks the same fault run read 28.50 % and lost
0.424 UI of the window (17:53 UTC). simulate_code keeps the cold start. With `noopiter` alone its
figures at tt, ss and ff agree with the unchanged tree's to within 1e-9 % and 1e-8 ps (17:52 UTC).

Attempts 15 to 19 were scratch runs of spodex.strobe.cold_start on the headers and netlists of a
`signoff sim` run of this bench (extracted line, 22 December 16:38 to 17:00 UTC), two at a time
beside the unchanged tree's samples. Attempt 17 reads that tree's own waveforms.

| attempt | change | result |
|---|---|---|
| 15 | quiet start of code 127 in a sample (hold until 4.2 ns, loop nodes at vdd/2), all 30 samples run to 22.2 ns | at 21.2 ns duty up to 0.037 % (sample 17) and supply up to 0.032 mA (sample 14) off the cold read, at 18.2 ns 10 samples off by more than 0.03 %; 20.3 to 29.5 CPU s for 22.2 ns; dropped |
| 16 | quiet start of code 0 in a sample, released at 2.2 ns, samples 1 to 7 and 11 | at 14.2 ns within 0.019 % and 0.016 mA of the warm read, at 12.2 ns 4 of 8 off by more than 0.03 %; not taken further after 15 |
| 17 | warm code 0 run read earlier (the unchanged tree's 30 warm waveforms read at 14 to 15.5 ns) | at 15 and 15.5 ns one sample's supply moved 0.022 and 0.020 mA, at 14 ns 6 samples were out; dropped |
| 18 | strobe pads from a behavioural source with the same trapezoid, which sets no breakpoints, sample 1 cold at code 127 | 19 % fewer time points and 12 % less CPU, but the supply moved 0.16 mA, the duty 0.037 %, the delay 1.3 ps and the settling 1 ns; dropped |
| 19 | KLU and `noopiter`, sample 2 cold at code 127, four runs at once | 24.2 s as before, 22.0 s with KLU, 21.8 s with `noopiter`, 20.1 s with both; operating point in 815 instead of 945 Newton iterations; figures the same in every printed digit |
| 20 | KLU and `noopiter` in both decks, 30 samples and tt | sample 16 stopped, source stepping failed under KLU; the others moved the duty by at most 0.011 %; nominal tt 70.4 s against 86.0 s beside it; KLU dropped from the cold-start deck |
| 21 | `noopiter` in both decks, KLU in the stepped deck | kept, tables above |
| 22 | simulate_code from a quiet start, read at 18 ns | 19 to 25 % less CPU within 0.021 % and 0.5 ps, but the planted dcc fault stopped the bench instead of narrowing the window; dropped |

KLU and `noopiter` take 7 to 10 % off the nominal run and about 2 % off a sample, which gets no
KLU. The samples still cost about 43 s each, 21 to 22 minutes for the 30, against the 28 s a sample
aimed at. The levers that would save more moved a figure past 0.03 % of duty or 0.02 mA of supply.
A longer step limit or fewer breakpoints (attempts 13 and 18) change the integration, and a shorter
record (attempts 15 and 17) reads the loop while it still rings, which it does for about 20 ns
after it starts, whatever its start. We expect that only a hold which keeps trim at its running
mean, or a path bias that settles faster after the strobe starts, would shorten the samples.

## Code steps while the strobe runs (DR10)

`make dr10` runs the same transient at ss through the codes 31, 32, 63, 64, 127 and 0
(benches/strobe_dr10.toml, outside CI). Hold is driven as the logic drives it for the three steps
under test: it rises 8 ns before the step and falls 32 ns after it. The steps between them (32 to 63
and 64 to 127) use the bench's own short hold. Code 31 is read 24 ns after the strobe starts,
because its cold start at ss still moved 0.35 % over a window that ended at 16 ns. Every code must
pass the settling test above. For each step the run prints the narrowest clk_e pulse and the
longest clk_e period after the step, the strobe periods from the step until every later period is
back within 1 % of the settled duty (about 0.5 % of the period) and of the settled period at the
new code, and the same count from hold's release.

| step | narrowest pulse (ps) | longest period (ps) | periods to recover | periods after release | settled duty (%) |
|---|---|---|---|---|---|
| 31 to 32 | 473, high | 2010 | 2 | 0 | 50.13 |
| 63 to 64 | 496, low | 1186 | 2 | 0 | 50.11 |
| 127 to 0 | 496, low | 1119 | 2 | 0 | 50.15 |

These are schematic figures from one `make dr10` run (662 CPU s). No runt pulse reaches clk_e, and
the path recovers within the two strobe periods that DR10 asks for. The step from 31 to 32 still
swallows one clk_e pulse, so every sampler misses one edge, and the other two stretch one period.
With trim held, the duty at the new code sits at 49.9 to 50.4 % until release. After release it
moves by up to 0.4 % and comes back over 6 to 8 ns, which stays inside that bound. The earlier
loop, with no hold, took 17 to 20 periods, because it took the cut or stretched period as a duty
error.
