# Strobe receive path bench

The strobe bench (`python3 -m spodex.bench strobe`, spodex/strobe.py) drives dqs_path from a
differential source behind 50 ohm with 80 ps edges and loads clk_drv with its 18 samplers, as one
rx_sampler instance with m=9 on clk_e and one on clk_o. The delay code comes from 1 kohm sources
with 50 ps edges. One transient (benches/strobe_steps.sp) starts dcc cold at code 0 and then steps
the code to 64 and to 127 while the strobe runs. Each code is held until dcc has settled again,
and it is read over the last six strobe periods of its hold.

| figure | meaning |
|---|---|
| duty_pct | clk_e high time over its period at vdd/2, printed once per code and judged by the rows duty and duty_mismatch |
| strobe_delay_ps | pad crossing to clk_e rise, once per code |
| dcc_trim_drift_mv | change of trim's period mean across the read window, once per code |
| clk_skew_ps | worst clk_e edge to the opposite clk_o edge over the three windows |
| dcc_settle_ns | strobe start until the duty at code 0 stays within 0.5 % of its read value |
| strobe_supply_ma | dqs_path supply current, once per code |
| cpu_s | CPU time of the run's ngspice processes |

A code is read only if its period duties change by less than 0.1 % across the read window, so a
duty is never taken from a loop that is still moving. A run that fails this stops with an error
and prints no duty. The window shows the delay only within a period, so the whole periods at
codes 64 and 127 come from short cold starts at those codes with lumped loads, where the first
clk_e rise follows the strobe's first rise.

The holds are 34 ns at code 0 and 28 ns after each step. The slow corner sets them, because its
cold start still moved 0.11 % over the window at 30 ns. Each code step cuts or stretches one clk_e
pulse (see below). In the corner runs below dcc answers with a trim swing of up to 0.31 V, and
the duty moves by up to 9.7 % (ff, step from 64 to 127) and stays more than 0.5 % off for up to
18 ns (ss) before it settles.

## Starting dcc from a stored state

We tried to skip the cold start by setting trim, the averaging nodes and their filter nodes with
.ic, in a trial deck at tt outside the bench. It does not pay. At the operating point the strobe
rests, so clk_e and clk_o sit at opposite rails until the strobe's first edge has crossed the path
(0.6 ns at code 0, up to 3 ns at code 127), and the OTA integrates that as a full-scale error. With
every loop node started at vdd/2, trim fell from 0.60 V to 0.41 V within 4 ns, and at 20 ns the duty
was still 0.11 % from its final value, against 0.21 % from a cold start. A settle run would cost as
much as the cold start it replaces, and a settled state can only be carried on within the same
transient, which is what the stepped run does.

## Results, schematic view

Runs of `signoff sim` on the bench alone, one corner at a time, with the schematics of the leaf
cells.

| corner | duty at 0, 64, 127 (%) | delay at 0, 64, 127 (ps) | trim drift (mV) | skew (ps) | dcc settle (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 49.96, 49.96, 49.92 | 632, 1532, 2422 | 0.2, 0.7, 0.4 | 2.1 | 11.6 | 475 |
| ss | 50.07, 50.00, 49.99 | 791, 1855, 2910 | 1.3, -3.2, 0.4 | 2.7 | 20.8 | 499 |
| ff | 49.98, 50.00, 49.98 | 527, 1315, 2092 | 0.1, -0.03, 2.0 | 2.9 | 12.5 | 563 |

A run costs 8 to 9.5 CPU minutes against the 1.5 minutes that the architecture allows it, because
of the settling after each step, so the 30 mismatch samples and three corners would take about
4.5 CPU hours. The tt row is the nominal run of a `--samples 30` run at tt.

That run was stopped after 15 of its 30 mismatch samples (seeds 1 to 15), two at a time. Their 45
duty figures lie between 49.28 and 50.44 % (mean 49.81 %, standard deviation 0.26 %), the trim
drift over the read windows between -0.71 and 1.00 mV, and each run took 420 to 516 CPU s.
Samples 16 to 30 were not run. In CI the bench stops with an error in every mismatch sample,
which it recognises by the kit's mismatch sections in its corner header, so duty_mismatch stays
on the pending list until dcc settles fast enough for 30 samples to fit the CPU budget.

## Code steps while the strobe runs (DR10)

`make dr10` runs the same transient at ss with the codes 31, 32, 63, 64, 127 and 0 in turn
(benches/strobe_dr10.toml, outside CI). The first hold is 40 ns and the others 36 ns, and every
code must pass the settling test above. For each step it prints the narrowest clk_e pulse and the
longest clk_e period after the step, and the strobe periods until every later period is back
within 1 % of the settled duty and period at the new code.

| step | narrowest pulse (ps) | longest period (ps) | periods to recover | settled duty (%) |
|---|---|---|---|---|
| 31 to 32 | 458, low | 2007 | 20 | 50.07 |
| 63 to 64 | 471, low | 1156 | 17 | 50.07 |
| 127 to 0 | 472, low | 1103 | 17 | 50.06 |

These are schematic figures from one `make dr10` run (928 CPU s). No runt pulse reaches clk_e.
The narrowest pulses come 6 to 7 ns after each step, from dcc's answer to it rather than from the
mux. The step from 31 to 32 swallows one clk_e pulse, so every sampler misses one edge, and the
other two stretch one period. Recovery takes 17 to 20 periods, not the two that the design review
asks for in DR10, because dcc takes the cut or stretched period as a duty error and moves trim by
0.14 to 0.2 V, which keeps the duty more than 1 % off for 15 to 17 ns. Codes must therefore change
only where at least 20 strobe periods are discarded afterwards.
