# Design failures

Each note is a failure met while designing, with its cause and the fix that went in.

## rx_sampler

**One StrongARM was dead over a third of the Vref range.** Both lv device types have thresholds
near 0.45 to 0.5 V, so a PMOS pair draws about 0.2 uA at Vref 0.9 V and an NMOS pair nothing at
0.3 V. Two comparators now sit side by side, one with an NMOS and one with a PMOS input pair, and
either can set the latch.

**Regeneration was slow at 1.2 V.** A StrongARM latch balances near mid-rail with about 0.1 V of
overdrive, and the PMOS one needed 185 ps at tt with an ideal clock. Double-tail comparators
replaced them and came out 40 to 60 ps faster on the PMOS side at ss.

**The previous decision pulled the next one.** A comparator node that drove the NAND SR latch
directly saw a gate load that depended on the stored state, enough to outweigh 20 mV, so q
stuck. An inverter now isolates each comparator node from the latch.

**The second output lagged by up to 100 ps at ss** when the latch was set from one side only,
because the other output had to flip through the weak keeper. Second-phase inverters now let
each comparator drive both q and qb.

**The first combined sampler bench took 8.5 minutes.** It ran 64 operating points with the
latches at their balance point and a transient of the whole pin with the 252-device select tree.
The code sweep now runs on rx_vref alone (about 8 s) and the timing transient on the sampler
alone.

**A StrongARM pair could not meet 350 ps at slow-cold.** The specification names StrongARM
samplers, so NMOS-input and PMOS-input StrongARM cores setting one SR latch were tried again,
three times, against the double-tail's 359 ps at slow-cold (ss, -40 C, 1.14 V):

| attempt | cores | slow-cold worst | what failed |
|---|---|---|---|
| 1 | rail-precharged P/Q nodes, inputs 4 and 4 um, tails 4 and 6 um | no decision within the period at Vref 0.5 to 0.6 V, 419 ps at 0.3 V | starved regeneration |
| 2 | no P/Q precharge, P/Q equalisers, inputs 8 and 12 um | 371 ps at Vref 0.55 V | at ss the latch kept its last decision at Vref 0.3, 0.4 and 0.9 V |
| 3 | tuned at slow-cold and ss together, inputs 10.4 and 16.8 um, tails 12 and 9.2 um | 357 ps at Vref 0.55 V (323 ps on the bench's 0.1 V grid) | clock load 40.7 fF against 16.4, input gate 3.4 times, and the offset search failed on 0.5 mV of decision memory |

At slow-cold Vtn (0.55 V) plus |Vtp| (0.52 V) is 1.07 V of the 1.14 V supply, so near Vref
0.55 V both input pairs have only 30 to 70 mV of overdrive, and a StrongARM's latch current must
flow through its input pair. The double-tail latch has a tail of its own, so the double-tail
stayed then. These attempts ran on decks outside the project with the bench's stimulus, which
read the double-tail within 1.5 ps of the bench.

**A resize that met 350 ps broke the lane at ff.** A narrower NMOS clock tail (0.5 um) and wider
hold devices (0.8 um) brought the double-tail to 322 ps at slow-cold and 329 ps at ss (sampler
bench), but with it the lane's operating point failed at ff (timestep too small at ck250), while
the same deck with the earlier sizes solves. The sampler is back at its earlier sizes and misses
the budget at slow-cold by 9 ps (DR18).

**Narrowing the latch NMOS gave a history-dependent offset.** A first resize with 0.6 um latch
NMOS and 0.8 um holds left 0.4 to 0.75 mV of offset that depended on the previous decision at
fast_hot_low, and the pin receiver's offset search failed. That resize kept the latch NMOS at
0.8 um and narrowed the clock tail instead, before it was taken back as a whole.

**The double-tail's two latches fought over q (DR21).** Its NMOS-input and PMOS-input cores
each drove q and qb at full strength, so near threshold they could hold both outputs near
mid-rail for a whole phase. The sampler is now one complementary-input StrongARM: the NMOS and
PMOS input pairs both drive the latch's source nodes pa and pb, clocked sinks discharge pa and pb
where the NMOS pair is off, and q and qb are set only from the one latch's outputs oa and ob.

The figures in the notes below come from schematic netlists of the sizes named, simulated in
decks outside the project with the sampler bench's stimulus (ref behind 100 ohm and 2 pF, input
behind 50 ohm, 40 ps clock edges through 100 ohm, 5 fF on q and qb), on 2026-12-22 between
02:15 and 03:12 UTC. Offset spreads there are from 8 or 16 samples of the kit's mismatch models
at tt with seed 1.

**The latch settled at mid-rail, where it has no gain at slow-cold.** The first cut was an NMOS
StrongARM with the PMOS pair feeding pa and pb, sinks on pa and pb, and a NOR output latch. At
slow-cold Vtn plus |Vtp| is 1.07 V of 1.14 V, and oa and ob fell together to about 0.6 V within
100 ps and regenerated there: 627 ps at Vref 0.7 to 0.9 V, and no decision below 0.6 V. Weak
always-on PMOS loads on oa and ob now hold their common mode up, so the NMOS latch regenerates
near vdd.

**Driving the output latch straight from oa and ob gave hysteresis.** Gating the pull-ups of q
and qb with oa and ob saved an inverter and reached 325 ps at slow-cold, but the output latch's
state loaded oa and ob unequally: thresholds after a 1 and after a 0 differed by 3.4 mV at Vref
0.3 V and 5.6 mV at 0.6 V at tt. Inverters isolate oa and ob again; at reset both see the same
load whatever q holds.

**Sized for speed alone, the offset spread was 33 to 47 mV.** A search over the sizes for decision
time alone reached 293 ps at slow-cold with minimum latch and load devices. Turning the kit's
mismatch on one device group at a time showed the sinks (31 mV) and the latch NMOS (34 mV)
dominating: the sinks pull pa and pb down before the input pairs have built much difference, so
little gain stands between those devices and the input. Wider input pairs (6 um NMOS, 8 um
PMOS) with a stronger tail brought the spread to 15 mV at a cost of about 25 ps at ss.

**Minimum reset devices left the last decision on pa and pb.** With 0.19 um devices resetting pa
and pb, the nodes did not reach vdd within the low phase at ss, and the thresholds after a 1 and
after a 0 differed by 5.7 mV at Vref 0.9 V. At 0.5 um (0.42 um for oa and ob) the difference is
0.3 mV there at ss.

**Sizes tuned at ss and slow-cold fired both detectors at fast_hot_low.** With the detectors
tripping high and little load current, oa and ob both dipped through mid-rail at Vref 0.9 V with
fast devices, so set and clr rose together. The size search since then rejects any size whose
wrong-side detector passes mid-rail at ss, slow-cold, ff or fast_hot_low.

**An always-on PMOS tail left the lane without an operating point.** With the PMOS pair's tail
gate tied to vss, the tt lane's source stepping failed and so did the transient operating point
(lane bench at tt, 2026-12-22 03:15 UTC, present sizes with the tail's gate at vss); the same
lane deck with the double-tail solved. With the gate at vdd the transient operating point
solved, so the tail is now switched by an inverted clock (ckb), off in the low phase, where it
carried no current anyway because pa and pb sit at vdd. With a 1.6 um tail, sized for the note
below, the ss lane failed the same way (lane bench at ss, 03:46 UTC); with a 2.0 um tail and
1.3 um sinks the lane deck's operating point solves by source stepping at tt and ss (copies of
those decks, run alone).

**A data edge after the decision turned the latch over in the lane.** Lane data moves to the next
bit a quarter period after the even sampler's edge, while its clock is still high. With a 3.2 um
PMOS tail, the swung input steered all of the PMOS pair's current into the losing side's source
node, more than that side's sink drew, so the losing output rose and the latch turned over: 35
errors in 145 bits at tt and 36 in 150 at ff, none at ss (lane bench, 2026-12-22 03:24 to 03:37
UTC, schematic). The sampler bench held its input for the whole period and did not see it; a
pin-level deck (rx_dq on complementary 75 ps clocks, rail-to-rail data behind 50 ohm and 200 fF,
outside the project) showed 6 wrong decisions at tt. The PMOS tail is now 2.0 um and each
sink 1.3 um, so one sink draws more than the whole PMOS tail, and that deck shows no wrong
decision at tt, ss and ff. The sampler bench now swings its input after each decision for
eight periods and counts the decisions that q did not hold (sampler_hold_errors).

**The offset spread is wide, and widest at slow-cold.** The sizes that meet the decision-time
budget leave an offset sigma of 24.9, 25.5 and 20.2 mV at tt, ss and ff and 58.8 mV at slow-cold
(sixteen samples, seed 1, sampler bench inside the lane bench and at the crossed corner, runs of
2026-12-22 between 03:53 and 04:14 UTC, schematic). The sinks discharge pa and pb before the
pairs have built much difference, so the mismatch of the sinks and latch NMOS reaches the input
with little gain, and near Vref 0.57 V at slow-cold both pairs have the least. The size search
weighed 20 ps against each mV of sigma above 15 mV, read from eight samples in decks outside the
project, and that estimate proved loose: for one set of sizes eight samples read 30.7 mV where the
bench's sixteen read 17.4 mV. Not fixed. A longer integration before the sinks take over, or
larger input pairs, would narrow it at a cost in decision time. With the wire loads and the
resize below, the spread is 22.2, 23.1 and 18.4 mV at tt, ss and ff and 54.4 mV at slow-cold
(sampler bench alone, 2026-12-22 21:51 to 21:53 UTC, schematic).

**The noise run stopped short of the new window.** The pairs now integrate for about 30 ps before
the sinks pull pa and pb down, against about 250 ps for the double-tail's first stage, and the
noise integral needs four times the inverse window. The noise run goes to 1 THz.

The notes below come from the sampler bench run alone on the schematic with its wire loads
(`signoff sim benches/crossed.toml sampler --corner slow_cold --samples 0`, and the same bench at
tt, ss and ff from a copy of that configuration with the locked corners), on 2026-12-22 between
21:04 and 21:59 UTC. The sizes between were tried on copies of the bench's timing, hysteresis and
mismatch decks with the netlist's widths changed, outside the project; on the sheet of the time
those copies read the bench's figures to 0.1 ps.

**The wire loads pushed the sampler past both timing limits.** With 2 fF on oa, ob, pa and pb, 1.5
fF on tp and tn and 1 fF on set, clr, setb, clrb, q and qb, the sizes of the time gave a decision
time of 372.5 ps and 556.1 ps from 1 mV to a valid level at ss, and 363.8 and 509.4 ps at
slow-cold, against 314.4 and 477.6 ps and 307.2 and 425.7 ps without the loads. The worst case was
Vref 0.3 V, where the PMOS pair alone steers the latch. There oa and ob fell together to about 0.69
V and regenerated from that level on the small current of their loads, and the output stage took
another 220 ps from oa's mid-swing to q at 80 % of vdd. Wider latch NMOS alone (2.0 um) did not
help at 0.3 V, since the sinks set the latch current there. The latch NMOS are now 2.6 um with 0.55
um loads, so the latch regenerates on more current, and the sinks are 1.6 um. The resets went to
0.5 and 0.6 um for their larger nodes, the PMOS pair to 10 um to hold the offset spread, and the
output stage is stronger (detector PMOS 1.2 um, second inverters 1.2 um, q drivers 1.8 and 1.0 um,
keepers at 0.15 um). That gives 330.8 and 480.6 ps at ss and 319.9 and 429.8 ps at slow-cold. The
PMOS tail stays at 2 um, because a narrower one once left the ss lane without an operating point
(note above). In the timing deck the wrong side's detector peaks at 0.30 vdd at fast_hot_low and at
0.16 vdd or less at the other corners.

**Wider sinks widened the offset spread.** With the wider latch and loads, sinks of 1.8 um instead
of 1.3 um brought the 1 mV case at Vref 0.3 V at ss from 513 to 468 ps, but on the sheet with the
old sizes they raised the sigma of the sixteen mismatch samples at tt from 22.5 to 33.7 mV. With
1.8 um sinks, 0.55 um loads and a 1.3 um NMOS tail, one sample at slow-cold decided 0 at both ends
of the ±200 mV search, so its latch did not regenerate, and the bench stopped. A 1.3 um NMOS tail
alone raised the sigma at tt to 27.6 mV. The sinks are now 1.6 um (sigma 22.2 mV at tt) and the
NMOS tail stays at 2 um.

**A stronger NMOS tail left q unresolved at ff.** A 2.4 um NMOS tail narrowed the offset spread by
about 2 mV at tt and ss, but at ff the sampler did not resolve q to 1 at Vref 0.9 V. The tail stays
at 2 um. At ff the decision at Vref 0.9 V still takes longer than at 0.8 V (202.7 against 180.2
ps), as it did before the wire loads (218.2 against 179.6 ps).

**The latch and reset devices are the sampler's largest noise source.** Referred to the input,
they give 1.36, 1.77 and 1.04 mV rms at tt, ss and ff against the input pairs' 0.82, 1.01 and
0.64 mV, which the window had taken alone (model bench at tt, 22 December from 23:39 UTC, and the
sampler's decks alone at ss and ff, 23 December from 00:03 UTC, schematic). oa and ob hold only about 9.7 fF
at the release, and a differential there reaches the input with a gain of 0.64 to 0.84. The
window now takes both parts in quadrature (The model and its files, Sampler noise). Not fixed.

**One charge instant missed the latch's most sensitive moment.** A charge on oa and ob leaks away
through the always-on loads until the latch NMOS conduct, so the threshold shift it gives peaks
when regeneration starts. That was at the end of the clock edge at tt and ff but about 20 ps
later at ss, where the earlier instant read 19 % low (probe decks under `signoff sim`, 22
December 23:34 to 23:35 UTC, schematic). The bench now puts the charge at three instants, 20 ps
apart, takes the largest shift, and fails when the largest is the last.

**The latch's threshold shift ran out of its search at slow-cold.** With 0.2 fC moved across oa
and ob 20 ps after the clock edge, the threshold moved past the search's ±64 mV at slow-cold, and
the deck stopped (`signoff sim` of the sampler's decks alone at slow_cold, 22 December 23:57 UTC,
schematic). The search now covers ±128 mV in 10 steps, on the same 0.25 mV grid, so
the figures at tt, ss and ff are unchanged. At slow-cold the shift is 74 mV, and the latch gives
2.91 mV rms against the input pairs' 1.05 mV (23:58 UTC).

## chan_4mm

**ngspice drops a capacitor line with no value** and only warns that it "is not a valid
capacitor instance line, ignored", so a deck runs without the part. The deck runner now fails on
that message.

**A flat-topped 500 ps pulse has no well-defined peak time**, which gave a spurious 5.6 ps timing
error between the transient pulse and the FFT prediction. The comparison uses the 50 % rise and
fall crossings instead.

## Lane bench

**The behavioural comparators in the first lane closure answered 1 ns late**, because XSPICE's
adc_bridge defaults to 1 ns delays. Every decision then landed on the next instant of its
sampler, the bit comparison found a lag that hid it with zero errors, and the eye folded on
those instants came out closed. The bridge delays are now set, and the lane test checks the eye
as well as the bit count.

**The behavioural transmitter glitched at word boundaries** because d7 was still selected when
the next word reached the inputs. Its delay was lengthened to cover the 50 ps input edge.

## cml_d2s, dcc and clk_drv

**The duty trim was too weak.** A 0.4 mA converter output against a 50 uA trim moved the duty by
only about 1.5 %, and the loop was still drifting at 60 ns. The converter now has one unit tail
(0.2 mA) and a 75 uA trim inverter.

**The duty filter was slow.** Two 1.7 ns RC sections took about 20 ns just to reach the average.
They are now 0.43 ns sections. The larger 1 GHz ripple does no harm because it is symmetric and
the OTA's transfer is odd.

**The OTA had 7.6 mV of systematic offset (0.3 % of duty)**, because its mirror diode sat at
0.44 V while trim sat at 0.59 V. A 6u/1u PMOS mirror leaves -0.75 mV. A 1u/2u mirror collapsed
the diode to 0.14 V and railed the loop at 55 %.

**The loop settled clk_e at 50.8 %.** It equalises the averages of clk_e and clk_o, so clk_drv's
-6.5/+2.7 ps skew asymmetry turned into duty error. The pass gate moved to the even branch and
was matched to the odd branch's first inverter (2.7/1.5 ps).

**The clock drivers were slow.** Single-finger 28 to 32 um devices gave 39 ps edges and about
380 ps of delay. Fingers of 2 um or less and one stage fewer give 21 to 24 ps edges and 236 ps.

**The operating point failed at ff, code 127.** Gmin stepping failed and source stepping met a
singular inner node of a dcc rppd. The strobe bench sets rshunt to 1e12 ohm, about 1 pA of leak
per node.

**The duty loop rings because it is fast for its own lag.** We ran cold starts of dqs_path at
code 127 outside the bench, on the header and cells of a `signoff sim` run of the strobe bench
(extracted line, lumped sampler loads, 20 ps step, 22 December 20:10 to 21:30 UTC), with dcc's
subcircuit swapped for each variant. Driven alone by ideal clocks, dcc answers a 1 % duty step
with 1.9 uA at its output, 36, 83 and 97 % of it one, two and three periods after the step. A
20 mV step of a fixed trim moves the duty by 0.83 % within one period. The loop therefore closes
at about 0.8 per ns against about 1 ns of lag in the detector, and it rings with a period near
10 ns, which is what the cold starts show. It rings the same way with an ideal fixed ibias, so the
bias line is not the cause. The mirror's diode node is the slowest part of that lag, and a mirror
with a third of the gate area damps the loop (second row below).

| dcc | within 0.03 % of its late value from (tt, ss) | ff_wcs_passives | tt sample 16, and sigma of the 30 samples, at code 127 |
|---|---|---|---|
| as drawn (6u/1u mirror, 96 fF) | 20 ns, 26 ns | rings by 0.1 % at 28 ns | 50.85 %, 0.58 % |
| 4u/0.5u mirror, 150 fF | 11 ns, 17.5 ns | within 0.05 % from 18 ns, code 0 within 0.01 % from 13 ns | 51.48 %, 0.78 % |
| 6u/0.7u, 8u/0.5u or 12u/0.5u mirror, 120 to 216 fF | 13 to 17 ns, still moving at 22 ns | rings by 0.1 to 0.35 % at 16 to 20 ns | 50.55 to 50.88 % |
| twice the tail current, 96 to 294 fF | slower, or ringing | rings by up to 1.2 % at 14 to 20 ns | 51.1 to 51.8 %, still falling at 19 ns |
| three OTAs in parallel, 4u/0.5u mirror, 450 fF | 15 ns, 18.5 ns | rings by 0.3 % at 16 ns | 51.70 % |

Mirrors narrower than 4 um at 0.4 to 0.7 um moved the lock point at tt by 1 to 3.3 % of duty,
because their diode node sits far below trim. Only the fast 4u/0.5u mirror damps the loop at ff_wcs_passives, and with it the samples' duty
spread grew by a third. Three OTAs in parallel did not bring sample 16 back, so the extra spread
does not look like the OTA's own mismatch. The drawn dcc stays, and the samples keep their reads. A faster loop needs a
detector whose gain and lag move less over the corners.

**With wire loads dcc found no integrator that suits every bench.** We put estimated loads on
dcc (2 to 3 fF on e1, o1, ve, vo, x and out, and 44 fF on trim's route of about 220 um of Metal3 to
the line's trim pin, on top of the 47 fF of trim route inside the line's extraction) and ran the
strobe bench (`signoff sim signoff/spodex.toml strobe`, 22 December 21:08 to 22:00 UTC). With the
drawn 96 fF integrator the loop was too slow at ss, where the duty at code 0 still moved -0.418 %
over its window (+0.076 % without the loads), and with every load but trim's it moved +0.107 %.
With 55 fF, which keeps the unloaded loop gain, ss, tt and ff passed, but three of the 30 tt samples
still rang at code 127 (+0.11 to +0.13 % over the window at 21.2 ns). With 75 fF ss stopped again
(-0.169 %). The loads on cml_bias alone changed nothing that the settling test sees (ss and all 30
samples passed, 21:45 to 21:58 UTC). dcc goes without its loads until it is redesigned for a gain
that moves less over the corners, and the row stands on the pending list.

**A zero in the integrator lets dcc take its wire loads.** To see where the lag sits, we held trim
with an ideal source, stepped it by 10 mV and read the change of dcc's output current against the
same phase one period earlier (cold starts of dqs_path outside the bench on the cells of a `signoff
sim` strobe run, schematic dcc, extracted line, 22 December 23:58 to 23 December 00:06 UTC). At ss
the current starts to move about 1 ns after the step and takes another 2 ns to settle, and half of
that is the mirror's diode node, which lags ve minus vo by about 1 ns. The final current per volt of
trim is 43 uA/V at ss, code 0, 67 at ss, code 127, 95 at tt, code 127, 130 at ff, code 127 and 190
at ff_wcs_passives, code 127, because the OTA's tail current follows the pair's headroom (R5 drops
44 mV at ss and 76 mV at ff) and the converter moves the duty by 30 %/V at code 0 against 49 %/V at
code 127 (ss, fixed trim). A linear loop on those measured responses settles no faster with a
resistor in series with C5 than without. It is the large cold start at code 127 that overshoots, and
there the resistor helps: the current that slews C5 also lifts trim above it, so trim turns back
sooner.

Each row of the first table is a set of such cold starts (22 December 23:40 to 23 December 00:20
UTC), read as the strobe bench reads them: the least-squares duty trend over the four periods
ending at 16.2 ns at code 0 and at 21.2 ns at code 127, against the bench's 0.1 %.

| dcc (all with the loads) | what the cold starts showed |
|---|---|
| 150 to 200 fF behind 3 to 10 kohm, R5 as drawn or half as long | with R5 halved, code 127 within 0.07 % at tt, ss and ff_wcs_passives, but code 0 at ss -0.71 % |
| 75 to 96 fF behind 3 to 6 kohm, R5 half as long | code 0 at ss -0.15 to -0.38 %, and code 127 rings with a 10 ns period at ss (-0.16 %) |
| tail mirrored from ibias, 10 to 16 kohm between two separate tails, PI filters as above | the OTA's transconductance 1.3 times apart over ss, tt and ff_wcs_passives, against 2.3 times over ss and ff with R5, but the operating point failed at ff in one variant and at ff_wcs_passives in another, and the loop still rang at code 127 at ss; dropped. With 75 fF behind 4 kohm it came nearest the crossed corners at code 0 (-0.128 % at ss_bcs_passives, -0.049 % at ff_wcs_passives, where the drawn OTA gives -0.119 and +0.236 %) |
| 55 fF behind 3 kohm | passes at ss code 0 and tt, but the operating point failed at ff, code 0 |
| 65 fF behind 4 kohm | code 0 at ss -0.104 % |
| 55 fF behind 2 kohm | +0.050 % at ss code 0, +0.037 % at tt code 0, +0.027 % at tt code 127; the 30 tt samples at code 127 from -0.015 to +0.084 % |

The bench runs (`signoff sim signoff/spodex.toml strobe --corner C --samples 0`, schematic dcc,
extracted line):

| dcc | runs (UTC) | result |
|---|---|---|
| 75 fF behind 6 kohm, R5 half as long | 22 December 23:52 to 23:56, tt, ss, ff | tt and ff passed; ss stopped at code 0, the duty moving -0.161 % |
| 55 fF behind 2 kohm, R5 as drawn | 23 December 00:20 to 00:24, tt, ss, ff | passed; the worst trend is -0.054 % (ss, code 127) |
| the same, 30 tt mismatch samples (`--samples 30 -j 3`) | 23 December 00:24 to 00:32 | passed, duty 48.60 to 50.82 % |
| the same, ff_wcs_passives and ss_bcs_passives (`signoff sim benches/crossed.toml strobe`) | 23 December 00:40 to 00:43 | both stopped at code 0 as before the loads, the duty moving +0.237 and -0.125 % |

The 55 fF with 2 kohm stays. It does not reach the crossed corners, where code 0 needs more gain
at ss_bcs_passives and less at ff_wcs_passives than one loop has, and that row stays on the
pending list.

## Strobe delay line

**The operating point came out NaN.** The rppd bodies on sub! became a floating node local to
each subcircuit. Every rppd body is now tied to the cell's vss.

**The bias loop had 17 to 21 mV of offset at ss and ff**, because the OTA that drove ibias
directly sat 0.1 to 0.16 V away from its own mirror node. The OTA now drives a PMOS into a diode
on ibias, which leaves about 2 mV.

**The swing fell to 0.45 V at 1 GHz at ss.** A replica target that was a fixed fraction of vdd
gave 0.47 to 0.52 V DC at ss, and the pair steers incompletely at 125 C. The replica comparison
now mixes in about 19 % of the tail's Vgs, so the swing rises where the tails are slow.

**Delay depended on the level-1 select.** With shared selects all eight level-1 muxes switched
and coupled back into their taps through the unselected pairs' gate-drain capacitance, which
gave tap steps of 26 to 105 ps and steps of -21 ps at tt. The decoders are now supply-gated in a
chain, so only the muxes on the selected path get a select.

**Tap steps varied within a mux group by 3.5 ps**, enough for a 25.45 ps step at ss.
Cross-coupled neutralizing pairs in cml_mux4 hold tap steps within about 1.5 ps.

**Code edges merged in the sweep stimulus.** PWL times written to four significant digits put
both points of some 50 ps code edges at one time. Times are now written in ns with four
decimals.

## Transmitter

**ck and ckb were 9 to 14 ps apart** with a 0.6/1.2 um pass gate in ck_split. A 0.4/0.8 um gate
brings them within 3 ps at every corner.

**The first launch-skew bench read 31.5 ps at ss.** DQ sat on the victim trace and the strobe
pair on the aggressor traces of one channel, so the loads differed, and with a 40 ohm driver
into a line of about 48 ohm the near-end step stops near half swing, where the crossing is very
sensitive to load. The pad rise also came 22 to 27 ps after the fall. Each pin now has its own
channel in the bench, and the predriver's NOR stack is sized so the strobe pair's rise and fall
match within 6 ps.

**A C2MOS mux gave pattern-dependent delay.** A floating node in the stacked devices shared
charge with the output node, so an edge after a run of two or more equal bits came 6 to 14 ps
late, and 19 ps of skew at the pad at ss. A pass-gate mux fed by driven inverters replaced it,
which leaves 0.4 ps.

**Even and odd bit widths read 500 and 491 ps** because isolated ones and zeros were averaged
together, which made the mux's 9 ps rise-fall difference look like duty error. Each polarity is
now averaged on its own.

**The mux output edge was 63 ps at ss** with a 2.4/1.2 um output inverter. 3.2/1.6 um gives 54 ps.

**The first transistor lane ran past its 45 minute limit.** Its operating point took about two
minutes (gmin stepping fails, then source stepping finishes) and the transient about 17 CPU
seconds a nanosecond, half of it in the sixteen samplers of the other pins, over 131 ns. The lane
now compares bits from 25 ns, after dcc has settled at every corner, stops at 97 ns, and uses KLU,
which brought the run at tt to 26 minutes.

**The deck runner counted a recovered singular matrix as a failure.** With KLU, gmin stepping
reports a singular matrix on a noise node inside the MOS model before source stepping finds the
operating point, and the runner stopped a lane whose transient had finished. Only errors, failed
analyses and ignored lines now stop a run.

**Starting dcc from a stored state did not shorten the lane's settling.** Setting the trim and
the averaging and filter nodes with .ic from a settled run gave the same 22.5 ns as a cold start,
because the strobe needs about 1.4 ns to reach clk_e and the averaging nodes collapse meanwhile,
so the OTA slews from the rails again. The lane now finds where every period mean of the trim
stays within 5 mV of its final value and compares bits from there (10 mV of trim is 0.16 % of
duty at tt). A run whose trim still moves at the end fails.

**The lane transient stays near 18 CPU minutes at tt.** A 20 ps maximum step or a looser trtol
saved under 5 %, because the 33 running taps set about 150 time points a nanosecond and the cost
is in device evaluation. The sixteen other-pin samplers as two m=8 instances cut it by a third,
with clk_e and clk_o edges within 0.46 ps of the sixteen instances. What is left is about 23 ns
of dcc settling and 64 ns of compared bits.

**A 20 ps maximum step moved the TX bench's DQ latency by 5.6 ps**, and 10 ps by 1.9 ps, so the
TX bench keeps 5 ps. It now runs eight words taken from PRBS7 at an offset where half the bit
boundaries change, as in the whole sequence, and its figures stay within 0.05 ps of sixteen words.

**Two-nanosecond code holds in the delay sweep scatter by 2 to 3 ps at some codes.** A code
change disturbs the line for up to 1 ns. Against 3 ns holds, 2 ns holds agree within 1 ps at the
tap and group boundaries but differ by up to 2.9 ps at codes 108 to 113, where 3 ns and 4 ns holds
also differ by 2.2 ps, so the scatter is the sweep's own at a 20 ps step.

## Logic and its views

**The scan read zero errors** because the checkers restarted on the edge that ended a scan point.
They no longer restart after a scan point's trial.

**Error counts kept rising after the check window.** They now count only while the check enable
is set.

**The Verilator build of the views took 74 CPU seconds** with nine per-pin instances inlined and
unrolled. One channel view now serves all nine pins with its loop bounds in variables, and a build
takes 26 to 45 seconds.

**Icarus crashed on a conditional operator choosing real array elements in automatic functions.**
The views use if and else there. Icarus also refuses string case items and function output
arguments, and takes `before` as a keyword.

**One training took 137 CPU seconds in Icarus**, so training runs in Verilator. The reset test
stays in Icarus.

**The offset read-back from one scan ranged from 63.5 to 100 mV a pin** for samplers at +40 and
-40 mV, because 3 ps of jitter left only two or three usable delay rows at each crossing. The
read-back now averages four scans with their own seeds.

**Without the phase rule the delay search trained onto the crossing** (0.91 to 0.95 UI) on an eye
with a gap narrower than a tap. With it the trained instant lands at 0.5 UI within 0.1 UI in every
case that finishes.

## Model

**The first steps deck took over 6 CPU minutes.** It ran 87 ns with the strobe and the Vref DAC
in it. The strobe now runs on a deck of its own, the samplers stand only as load with Vref from a
bench source, and the runs of equal bits are 10 UI long, which brings it to about 80 CPU s.

**The first statistical eye turned jitter into volts through the local slope.** A test with linear
edges showed that it missed the jitter tails past a sharp edge. Jitter is now summed in half-sigma
bins, each weighted by its own Gaussian mass.

**A refold of the eye can still leave it clipped.** The lane folds the eye once more about the open
run's centre where the first fold clips it. With clock edges far from the eye's centre the model
read 0.886 UI at code 0 against 0.997 UI at code 8. On trained codes the edges sit within 0.08 UI of
the centre, so one refold serves there.

## Drawn delay line

These were met while drawing dline_d2s in Magic, each caught by the kit's DRC deck, by Magic's
own rules or by LVS through signoff.

**Metal2 ended flush with Via1 (M2.c1).** In the decoder and the converter's tail the Metal2 stubs
stopped at the via edge. Every stub now runs 0.05 um past its via.

**The NWell tie sat too close to the PMOS (pSD.i, pSD.d1).** In the decoder the tie was 0.30 um from
the pFET active, against 0.33 um. It moved to 0.35 um.

**Stubs and vias of one net too close (M2.b, V1.b).** In the converter two Metal2 stubs of one net
ended 0.055 um apart, and two of its vias stood 0.255 um apart. The stubs now end on one Metal2
bridge with one via.

**A via on a net with no Metal1 (V1.c).** The converter's output had vias where it has no Metal1
track. The output is now Metal2 only.

**Via4 too near a MIM (MIM.i, Magic's rules only).** Each fine cap's bottom plate now reaches its
via through a Metal5 tab outside the MIM. Magic also marks MIM.e inside the kit's own two-cap
array; the kit's KLayout deck passes it.

**Tap jogs with two Via3s (V3.b).** At 16 places a tap route jogged by only 0.36 um with a via at
each end, 0.22 um apart against the rule. Jogs under 0.62 um now share one via.

**TopMetal1 notch (TM1.a), short Metal2 pad (M2.d), Metal2 notch (M2.b).** The cap's TopMetal1
strip was narrower than its contact, the rppd generator's pad on the unused end was under the
minimum area, and a resistor jog in the mux left a 0.05 um notch. The strip covers the contact,
the pad is 0.4 um and the jog 0.4 um wide.

**rppd was no device in LVS.** Magic writes no EXTBlock (111/0) over rppd. Drawn over the contact
ends only it still failed; drawn over the poly and the resistor body, grown 0.18 um, it passes
(layout/gds_fixup.py).

**The schematic's wire loads failed LVS.** The estimated wire loads (cparasitic) in cml_buf and
cml_mux4 are ideal elements with no layout. They are gone, because the extracted netlist carries
the wiring.

**Routes between mux levels differed by up to 3.9 fF.** Unshielded channels gave 2.47 fF between
level-1 routes and 3.87 fF between level-2 routes, the edge tracks coupled 5 fF to the code lines,
and side-by-side mux output straps coupled p to n by 11 fF. Each route now has a vss shield on both
sides and one padded length, and the outn strap sits 2.15 um from outp, which gives 0.23 and 0.10 fF
route to route and at most 1.08 fF between p and n.

**The extracted line was 15 % slower than the estimates.** The wiring is about 9.7 fF a tap side
against the 4 fF estimated, and 23 to 29 fF on each mux output against 5 fF. With the tap MIM at
2.33 um the boundary steps at ss reached 31 to 35 ps. Shrinking the tap MIM alone could not bring
them under 25 ps (1.4 um still gave 32.3 ps), because on the extracted line the fine step is only
about 60 % of R times C and the third unit adds about 0.65 of the first: the 20 fF of wiring on
linep leaves that node unsettled within half a period. The tap MIM is now 1.6 um and the fine unit
3.6 x 2.6 um (1.63 times the area), which gives a coarse step of 55 ps at tt and 64 ps at ss.

**code0 coupled 20 fF onto trim.** The feeds of code6, code1, code0, trim and ibias ran side by
side at 0.7 um pitch for about 190 um, so trim also took 20 fF from ibias. A fine-code edge kicked
trim by about 0.5 V, which then decayed through the duty loop, and the sweep read fine steps from
0.1 to 22.7 ps that changed with the tap's phase (0.12 ps at ff). trim now runs between two vss
shields.

**Fingers simulated apart were slow and costly.** Magic lists each finger as its own transistor,
which the kit's model then gives its edge capacitance twice over: the span at tt read 2214 ps
against 2063 ps with fingers merged into ng devices, and the deck took 108 CPU s against 74.
spodex/extract.py merges them, and moves couplings under 1 fF to ground, which brought the deck to
43 CPU s and moved the span by 0.1 %.

## Strobe bench

**Every code step knocked dcc off.** A cut, stretched or swallowed period made the OTA drive trim at
full current, by up to 0.31 V, and the duty moved by up to 9.7 % (ff, 64 to 127) and stayed more
than 0.5 % off for up to 18 ns. The loop's own time constant was 5 to 7 ns, and a two or four times
smaller integrating capacitor rang, because the ripple filter (about 130 MHz) and the OTA's mirror
limited how fast it could go. Fixed with a hold input that the logic raises around every code
change and a faster loop (0.11 ns filter stages, a degenerated pair, 96 fF on trim), which settles
in 5.6 to 10.8 ns.

**Cutting the tail current did not hold trim.** The gate charge of the mirror's diode node drained
into trim and moved it by about 0.3 V within a few ns. Hold now parks the pair's output on the
diode node through transmission gates and leaves trim floating on its capacitor.

**A series resistor on the integrator put ripple on trim.** It damped the loop better with ff
devices and wcs passives (4.7 ns instead of 9.6 ns), but it left 0.2 to 0.4 V of 1 GHz ripple on
trim, and hold then froze trim up to 70 mV off its mean. Dropped.

**Hold freezes trim wherever its ripple stands.** With 40 to 130 mV of ripple, trim froze 20 mV
under its running mean at tt and 45 mV at ff, which moves the duty by 0.4 to 1.7 % while hold is
high, and after release the loop overshoots and needs 6 to 7 ns to settle again. Not fixed: the
strobe bench waits 8 ns after each release, which is now most of its cost.

**The first holds were too short.** With the old loop and 30 and 26 ns holds, code 0 at ss still
moved 0.11 % over its read window. With the new loop, reads 14 ns after the start and 1.5 ns after
release failed the settling test at every corner, and reads 6.5 ns after release failed 3 of the
first 5 mismatch samples at code 127. Code 0 is read over the four periods ending at 16 ns, and
each later code 8 ns after release. In the DR10 run code 31 was not settled at 16 ns, so it is
read at 24 ns there.

**A mid-rail start made dcc slower.** With the strobe pads held at their crossing until the strobe
starts, the path sits balanced at the operating point and the OTA drives trim to 1.04 V, so duty
took 20 ns to come back from 36 %. Holding trim with .ic as well left an operating point that
ngspice could not find.

**The delay at code 64 read one period short.** The strobe bench leaves out one strobe pulse after
each step and finds its gap at clk_e. On the drawn line, and on its schematic without wire loads,
the code step also swallowed the clk_e pulse just ahead of that gap, so the gap began a period
early and the delay from its start read 625.6 ps instead of 1625.6 ps at tt. The delay is now read
at the gap's end, from the strobe rise after the left-out pulse; on the earlier CI run's waveforms
it gives the same figures as before.

**Cold starts at code 127 missed the settling test in 2 of 30 samples.** With the samples
started cold at codes 0 and 127, samples 11 and 16 stopped in the CI run of 12:41 UTC because the
duty still moved 0.16 and 0.18 % over the window ending at 18 ns at code 127. Under mismatch the
loop's last overshoot at the longest path peaks at 15 ns and decays over about 4 ns more. Run on
to 30 ns, both moved under 0.06 % over a window ending at 20 ns and under 0.02 % over one ending
at 22 ns, so code 127 is now read over the four periods ending at 22 ns. To pay for it the samples
run at a 20 ps step limit, which moved sample 11's duty at code 127 by 0.022 %.

**A mismatch sample lost its operating point.** In the same run sample 24 stopped at code 0 with
NaN on every node after source stepping and ngspice's transient operating point both failed. The
1 Tohm shunt from every node to ground was too weak for that sample, and 1 Gohm failed at ff.
With 10 Gohm (about 0.1 nA a node) the operating point was found at codes 0 and 127 at tt, ss, ff
and in all 30 samples, so the cold-start deck uses it.

**A loop-state start saved little in the mismatch samples.** Trim settles up to 0.22 V apart at
codes 0 and 127 under mismatch (tt sample 11), so a run started from the other code's state must
resettle nearly as far as a cold start. Started from code 127's state, code 0 passes 16 ns in, and
the 30 samples went from 26.7 to 19.4 CPU minutes (runs of 22 December, 07:21 and 07:48 UTC), short
of the 15 aimed at. Longer step limits moved the duty (0.10 % at ss code 64 with 25 ps, 0.14 % at
code 0 with 40 ps), so both decks keep 20 ps (doc/strobe.md, Cost on 22 December).

**KLU broke a mismatch sample's operating point.** With `.option klu` in the cold-start deck, source
stepping failed at code 127 in tt sample 16 with a singular matrix at a line mux node, and the
run stopped (`signoff sim signoff/spodex.toml strobe --corner tt --samples 30`, 22 December 17:00
UTC). The same deck without KLU finds it, also with `noopiter`. The cold-start deck keeps the
default solver, and only the stepped deck of the nominal runs uses KLU.

**A quiet start did not shorten the mismatch samples.** With hold high from the operating point and
trim and dcc's averaging and filter nodes set to vdd/2, code 127 still has to be read at 21 ns.
Over the four periods ending at 21.2 ns its duty differed from the cold read by up to 0.037 %
(sample 17) and its supply by up to 0.032 mA (sample 14), and at 18.2 ns 10 of the 30 samples were
further off than that. The duty rings by a few hundredths of a percent with a period of about 8 ns
for 20 ns after the loop starts, whatever its start, and the path's supply current still creeps
by 0.02 to 0.05 mA over the same time. The warm code 0 run cannot be cut either: read at 15 ns
instead of 16 ns, one sample's supply moved 0.022 mA. Both were dropped (Strobe receive path bench, Cost).

**The mismatch samples have no margin on their budget.** The 30 samples took 19.0 CPU minutes in
the CI run on a clean clone of 6abf551 (22 December 18:35 UTC) and 20.4 in the release run of the
same decks an hour earlier, against their 20. Nothing in the decks shortens them without moving a
figure, so the margin has to come from dcc itself, a loop that settles faster after a cold start
or a hold that keeps trim at its running mean. Not done yet (signoff/pending, samples_cpu).

**A quiet start hid the planted dcc fault.** In simulate_code a quiet start read at 18 ns cost 19
to 25 % less than the cold start read at 22 ns, within 0.021 % of duty and 0.5 ps of delay at tt,
ss and ff. With dcc's filters swapped, though, the loop's feedback has the wrong sign and leaves
its mid-rail balance only slowly, so its duty still moved 4.2 % over the window at 18 ns. The
model's window bench then stopped instead of showing the narrowed window that the fault must give
(`python3 tests/faults/model_window.py` on a patched copy, 22 December 17:45 UTC). From the rails
the faulty loop runs straight to its rail and reads 28.50 %. simulate_code keeps the cold start.

**The nominal bench stays near its budget.** With 11 ns after the step to 64 the run simulates
63.2 ns. With KLU in the stepped deck and the plain Newton solve of the operating point skipped,
it took 55.1 to 74.2 CPU s at ss, tt and ff beside 61.1 to 82.1 s for the unchanged tree, with the
same figures (22 December 17:30 to 17:35 UTC). In the CI run on a clean clone of 6abf551 (18:35
UTC) it took 62.7, 52.1 and 66.0 CPU s at tt, ss and ff, and 93.0, 74.9 and 76.0 s in the release
run of the same decks from 18:15 UTC, inside its 2 CPU minutes in both. The 16 ns after the step to 127 are set by ss, where the duty still
rings by 0.05 % 16 ns after release, and a longer step limit moves the figures.

## Crossed corners

**Two-nanosecond code holds broke the sweep at slow-cold.** After the group changes from 31 to 32
and 63 to 64 the line's output was dead for about 0.5 ns and the next edge came early, so at
slow-cold no edge fell in the read period and at ss devices with bcs passives code 64 read 19 ps
short. The sweep holds every tap and group change, and the code after a group change, for three
periods, and only a fine-cap change for two.

**The sampler bench stopped at slow-cold.** At mid-range Vref the PMOS pair's first-stage nodes
only reach 0.55 to 0.72 V, so the integration window, timed at vdd/2, never ended. It is now timed
at each node's own half swing.

**The delay line's largest step passed 25 ps with ff devices and wcs passives at -40 C.** On the
extracted line with the resized fine unit, the crossed delay-line run of 22 December (07:57 UTC)
read 25.10 ps between codes 100 and 101, a fine-cap step. We expect the worst-case cap_cmim with fast
cold devices to make the fine unit largest against the tap there, but did not check it. The row is named at ss, where the CI
runs read 23.5 ps, and the other three crossings read 22.9 to 24.6 ps. It is not mended. A smaller
code-1 fine cap would bring it back under 25 ps but also lengthen the tap-boundary step at ss,
which was not tried. The miss is on signoff/pending (crossed_dline_step).

**The DR10 run at ss stopped at code 63.** `make dr10` on the extracted line (22 December, 07:36
UTC) found the duty still moving 0.117 % over the read window at code 63, against 0.1 %, after the
bench's own 16 ns following the release of hold for the step from 32 to 63. The run is outside CI,
its table in doc/strobe.md is from the earlier line, and a longer wait for that intermediate step
was not tried. The miss is on signoff/pending (strobe_dr10).


## Bench cost

**Every deck spent half a minute finding its operating point.** Dynamic and true gmin stepping
both fail on the rppd inner nodes before source stepping succeeds, which cost about 26 s a deck at
tt. The decks now go straight to source stepping (gminsteps=0). In the jitter deck that moved the
jitter by 8.8 % at tt, because the noise at the crossing depends on the last microvolts of the
operating point, so that deck solves its operating point at reltol 1e-4 and vntol 1e-8.

**Looser integration moved the edges.** In the TX bench, gear at a 10 ps maximum step put the pad
edges 2 ps late at tt against gear at 2.5 ps, so it runs trapezoidal at 10 ps, which lands within
0.25 ps. In the lane, a 20 ps maximum step or trapezoidal integration moved clk_e edges by up to
6.7 ps over 30 ns, while trtol=14 moved none by more than 1 ps and is kept. The delay sweep at a
30 or 40 ps maximum step shifted the long codes by 7 or 17 ps, and the sampler bench at 15 or 20 ps
moved the decision time by 1.3 to 1.7 ps, so both keep their steps.

**Shorter sweep holds read the wrong delay.** A 1.75 ns hold after a fine-cap change read code 50
0.66 ps off and pushed the largest step at ss to 25.21 ps. The code right after a group change
read 0.6 ps off with 2 ns. Fine-cap changes are held 2 ns and every tap or group change, and the
code after a group change, 3 ns.

**Fewer TX words moved the latency.** Six words instead of eight moved the DQ latency by 4.9 ps,
because the latency read depends on the pattern. The bench keeps eight words.

**The model and lane benches shared their block runs.** A store keyed by the deck's text let
whichever bench reached a TX, steps, sampler or jitter deck first simulate it and the other copy
its folder, so a row of one bench could stand on the other's run. That breaks the rule that
benches share no results, and the store was removed. Each bench now simulates its own decks,
which costs 0.9 to 1.6 CPU minutes a corner (the lane and model at 9.8 to 11.5 and 7.2 to 7.6 CPU
minutes in the CI run of 22 December at 01:32 UTC), and every printed value stayed the same.

**The model bench was at or past its 10 CPU minutes.** The changes below were tried one deck at a
time, and then run together against f087a12 in six model runs at once (tt, ss and ff on both trees,
22 December from 17:10 UTC, load average about 9 on 8 cores). Every printed figure stayed within
0.5 ps or 0.1 % for times, 0.5 mV for voltages, 0.01 % for duty and 0.002 UI and 2 mV for the
window, with the codes identical. The largest moves were 0.0026 ns in vref_step_tau_ns at ss,
0.0017 ns in vref_tau_ns at tt, 1.6 uV in sampler_offset_odd_mv at ss and 0.001 ps in the TX
latencies.

| part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| tx | 39.6 | 38.0 | 38.2 | 35.6 | 41.0 | 38.1 |
| steps | 21.5 | 19.1 | 22.0 | 19.8 | 21.4 | 20.9 |
| sampler | 66.7 | 54.4 | 67.8 | 58.0 | 66.1 | 51.5 |
| vref | 48.4 | 39.0 | 46.6 | 43.2 | 50.6 | 42.9 |
| dline sweep | 316.2 | 292.4 | 286.7 | 272.2 | 357.6 | 301.9 |
| strobe at code 0 | 34.9 | 34.1 | 33.3 | 31.4 | 40.0 | 37.5 |
| jitter at code 0 | 14.9 | 14.5 | 12.7 | 11.5 | 15.7 | 15.3 |
| training | 18.7 | 18.0 | 17.7 | 18.4 | 16.8 | 19.1 |
| jitter at the trained code | 15.4 | 16.0 | 14.3 | 16.1 | 17.8 | 18.8 |
| window and scan | 13.8 | 13.6 | 12.9 | 11.9 | 11.1 | 12.1 |
| all | 590.1 | 539.2 | 552.1 | 518.2 | 638.1 | 558.1 |

The figures are CPU seconds. At this load the bench is still above 450 CPU s at every corner. The
strobe, jitter, training and scan parts were not changed, and their spread (up to 2.5 s either way)
shows how far one pair of runs can be trusted. Most of what is left is device evaluation: the
extracted line in the sweep, and the DAC's 252-device select tree in the sampler and Vref settling
decks.

**The Vref line spent 18 s in gmin stepping.** The sampler bench solved 64 separate operating
points of rx_vref, and 61 of them at tt needed dynamic gmin stepping. The line is now one dc sweep
of a count source, with B sources turning the count into the six code bits, so that each code
starts from the last one's solution. At the default reltol the sweep stopped up to 0.4 mV short at
odd codes (code 15 at tt), so it runs at reltol 1e-5. That lands within 1 uV of the separate
operating points at tt (4 uV at ss) and takes about 2 s.

**KLU pays where the matrix is large.** It gives the sweep the same 128 delays to 0.001 ps, and was
measured at 4 % less on that deck. The sampler timing and Vref settling decks give the same figures
with it, within the moves above. In the hysteresis and mismatch decks, which hold a few samplers
each, it saved 1 to 2 s on hysteresis and cost 0.6 to 3.9 s on mismatch in the runs above, so those
decks run without it. The jitter and sampler noise decks keep it out because it breaks .noise.

**The sweep kept every node of the extracted line.** ngspice holds all 20,500 time points of every
vector, 530 MB at tt. With `save` on the strobe pads, the outputs and the supplies the run needs 69
MB and took 293 and 295 CPU s against 303 and 299 without, in two pairs run side by side, with the
same delays.

**The Vref step was held longer than its figure needs.** The one-LSB step settles in 5 to 5.5 ns at
the three corners, and its settle time needs 8 ns of settled samples after it. The hold after the
step is now 24 ns instead of 32, which still reads a step almost three times as slow, and the
record before the step is unchanged.

**The TX deck found its operating point by gmin stepping.** Dynamic gmin stepping converged there,
but took 206 to 1,609 iterations and 0.9 to 3.2 s where source stepping takes 0.4 to 0.9 s, with
every latch of ser8 in the same state and no node more than 0.3 mV apart at the three corners.

**Tried and dropped.** Moving the search decks' first clock edge from 0.5 to 0.1 ns after their
operating point gave the same thresholds and saved nothing measurable (hysteresis 10.2 and 10.0 s,
mismatch 13.9 and 14.6 s at tt, in runs a few minutes apart). Driving the sweep's strobe pads from
B sources, which set no breakpoints, cut the time points from 20,504 to 16,832 and the CPU by 13 %,
but moved the delays by up to 1.75 ps (code 116) and the smallest step by 0.24 ps. trtol=10 and 11
in the sweep gave 3.1 and 3.5 % fewer time points at tt but moved code 115 by 0.35 and 0.40 ps and
a step by 0.42 and 0.36 ps, too close to the 0.5 ps allowed for so small a gain. Earlier runs of
the same deck measured trtol=14 at 6 to 8 % less, with code 119 moved by 0.54 ps and a step by 0.45
ps, and gear with codes moved by 17 ps. The sweep's holds stay as they are, because the first
output edge after a fine-cap change reads up to 12 ps off with 0.5 to 0.75 ns of hold and under 0.5
ps only from 1 ns on.

**A 30 ps step limit moved the samples' duty by up to 0.11 %.** The 30 cold starts at code 127,
read at 21 ns outside the bench (22 December 21:00 UTC, eight at a time), took 14 % less CPU at
30 ps than at 20 ps, but 12 of them moved by more than 0.03 % and sample 2 by 0.11 %, because the
loop still rings at 21 ns and carries the integration's differences. Dropped.

**The window at the worst pin took the model bench past its budget.** In the CI run on a clean
clone of 0401262 (23 December, from 01:03 UTC) the model bench took 10.2, 10.2 and 10.7 CPU
minutes at tt, ss and ff against its 10. The 32 mismatch draws at three Vref codes cost 52 to 63 s
a corner against 16 s for the 16 samplers at one code, the two transmitters' jitter decks 14 to 15
s and the latch noise deck 7 s, and every other bench of that run ran about a tenth slower than on
the day before. The mismatch deck is already one deck with a 600 ps high phase and nine bisection
steps, and a 40 ps time step moved thresholds by 0.8 mV, so the next saving has to come from the
delay line's sweep or from a search that needs fewer trials. The CI run of d25fa7a with the same
decks (02:20 UTC) took 9.3, 9.0 and 9.6 minutes, so the budget is met without margin and stands on
the pending list as model_cpu.

**Reading the delay line at the sampler clocks took the model bench further past its budget.**
The sweep's longer holds (Delay line, above) made the transient 355 ns instead of 297 ns. Outside
CI (23 December 16:00 UTC) the model bench then took 11.1, 10.3 and 11.7 CPU minutes at tt, ss and
ff, the sweep 288 to 365 s of it. In the CI run of c6187e4 (17:28 UTC), where every bench ran
about a quarter slower than outside it, the bench took 13.5, 12.7 and 14.1 minutes.

## Planted faults

**`make layout` could not rebuild a layout fault's copy.** `signoff extract` compares the layout
with the schematic before it extracts, so a dropped via stopped the build itself, and signoff
counts a failed build as no catch. The layout fault rebuilds only the GDS, and its own LVS check
catches it (363 nets in the layout against 319 in the schematic).

**Most slips inside dcc crashed the strobe bench instead of failing duty.** A 20 um M2 read 59 %
at tt but lost its operating point at ss and ff, a 60 um M4 lost it at tt, longer filter resistors
left dcc unsettled at 18 ns, and narrower M2 or swapped filters stopped the bench at ss on the
settling test. A crash is not a catch, so the fault aimed at the strobe bench's duty row sits
outside the loop, in clk_drv's odd pull-down (55.5 to 61.0 % at the three corners). The swapped
filters are kept as the fault that moves the model's window (0.947 to 0.576 UI at tt), through
their own short run.

## Flow

**The DBI encoder sat on a half-cycle path.** tx_user ran through dbi_enc's inversion chain and
popcounts, all combinational, into the gearbox, which captured on the clk_ser edge half a clk_word
period later. That gave 4 ns for about 5.5 ns of logic at the slow corner, and the flow's repair
read -4.4 ns after the clock tree and -5.0 ns after global routing. The transmit word is now
registered on clk_word after DBI and the source mux, so only the byte mux of the gearbox sits on
the half cycle. The gearbox's own 72-bit high-byte register went with it, and the word leaves a
clk_word period later than before.

**The logic did not fit its flow.** It synthesised to 19,271 cells (2,289 flip-flops), and on one
thread detailed routing passed 40 CPU minutes at 70 % of its first iteration with 2,685
violations open. The logic was rewritten to 8,682 cells in the kit's mapping (17,152 to 7,477 in
Yosys's generic mapping):

| block | before | after | change |
|---|---|---|---|
| prbs_chk, each of 18 | 445 | 110 | a 2-bit count of self-consistent words replaces the run counter, and the count is of errored words, 8 bits |
| dly_search | 2,614 | 803 | 16-bit signatures of the received words instead of three 144-bit snapshots |
| vref_search | 3,073 | 760 | every pin's run state in two rings with one update datapath each |
| prbs_gen | 900 | 245 | one PRBS7 state for all pins, each pin a fixed shift of it |
| word_align | 1,445 | 790 | DBI decoding before the slip, so eight pins shift, and a marker on DQ0 alone |
| regs | 711 | 628 | 8-bit error fields |

The per-block figures come from the flow's synthesis steps run on one module at a time, which
land within 3 % of the whole flow (runs of 21 December between 22:40 and 23:20 UTC).

**Detailed routing fought over Metal2 and the side pins.** Each run below (21 December, started
between 23:22 and 23:49 UTC) routed the 8,682-cell logic to no violation with positive slack at
both corners, on four threads, and is counted in CPU over every thread.

| flow settings | CPU | wall |
|---|---|---|
| Metal2 kept out of global routing (adjustment 1.0, Metal3 0.3, Metal4 and Metal5 0.1), placement density 0.60 | 19.2 min | 6.4 min |
| as above, placement density 0.45 and one free site beside every cell | 15.4 min | 5.7 min |
| as above, pins kept off the left and right edges | 15.0 min | 5.5 min |
| pins on every edge again, with 20 um between the core and the die's edge | 9.5 min | 3.8 min |

With the kit's 1 um margin a wire from a side pin had no room to step off its track before the
via stacks that join the core rows to the power ring, which cost the router up to fourteen
iterations. Threads that wait at a barrier spin by default and count as CPU, so the flow sets
OMP_WAIT_POLICY to PASSIVE.

**The logic stays over 7,000 cells** (synthesis runs of the same evening). The parts that every checker, the encoder, the shifter and
the transmit register need add up to about 7,000 cells on their own, because ABC adds a buffer to
every net that drives five or more loads (1,289 of them) and the kit has no enable flip-flop. Three
further cuts were tried and measured. Counting wrong bits instead of errored words at 8 bits costs
197 cells a checker against 110, about 1,000 in all. ABC's area script gave 9,571 cells, and a
smaller ABC load or a longer clock period gave no change. Counters of 4 bits would give 7,892
cells and lose the scan's error counts above 15. The flow met its CPU budget at 8,682 cells, so
the cell count is left on the pending list (flow_cells) and not pressed further.

**The last Vref results were written while the next search started.** With two rings of five
and four pins, the last code's results reached the result register five words after its trial,
and the second delay search drove them to the DACs from its first word. vref_search now raises
finished only after the rings have passed every pin, which adds five words to training.

## Model window

**The window came out wider than the noise-free eye.** The eye was cut short, not the window too
wide. lane_eye folds the eye once more about its open run where the first fold clips it, and an
eye 0.997 UI wide still reaches the end of the second fold when the clock edges sit 0.05 UI off
its centre, because one refold only halves that offset. On the parameter file of the CI run of
22 December at 01:32 UTC at tt (model, schematic blocks, extracted delay line), the eye at the
trained codes read 0.951 UI after one refold and 0.997 UI once folded until its run ended inside
the fold. The note above, that one refold serves on trained codes, does not hold for eyes this
wide. The model bench now folds up to 20 times, judges the window and the eye on the same 254
instants (two PRBS7 periods from 17 ns, every pattern on both samplers), and fails where the
window is the wider. lane.analyse still folds once, so the transistor eye widths of the lane
bench are lower bounds in the same way, as are the model eyes it compares them with.

**The window's height ran past the Vref DAC.** The threshold bathtub was read over ±0.8 V, so
the height at tt was 1169 mV while the DAC reaches 0.300 to 0.900 V. The scan now stops at the
DAC's first and last codes, and window_mv_clipped_by_dac says where it did (at all three corners).

**The jitter deck at the trained code gave 37 ps.** The same deck at dly_code 33 at tt (a scratch
run on the netlists of the CI run above) put 264 mV rms at the driver's input against 7.0 mV at
code 0, which is 37.2 ps rms. Held at the crossing, each of the eight extra buffers amplifies the
noise of every earlier one by its small-signal gain of about 2, while a limiting chain passes
each buffer's noise on as time at that buffer's own edge. The deck now also runs .noise at the
outputs of buffers 0 and 1 and an AC run between them, and buffer 1's own noise (its output's
noise less its input's times the gain) over its own slope is added in quadrature to code 0's
figure once for every tap the trained code adds. In scratch runs buffer 8, the last on the
trained path at tt, gave 0.84 mV against buffer 1's 0.86 mV with the negative part of the
difference left out, but there the input carries more than 99.9 % of the output's noise, so
buffer 1 is timed.

**At ff the gain between two taps is not the buffer's alone.** Between 30 MHz and 1 GHz the AC
run from the strobe's source puts hundreds of volts of common mode on tap 0 (a scratch run at
ff, code 47), the held path ringing, and the differential gain between the taps swings from 0.8
to 2.6 there. Holding the trim did not remove it. Where the difference goes negative the whole
output noise is now counted as the buffer's own, an upper estimate, which takes buffer 1 at ff
from 0.67 to 1.96 mV rms and its jitter to 0.27 ps.

The figures below are model figures from `signoff sim signoff/spodex.toml model --corner C
--samples 0` on 22 December (tt from 02:21 UTC, ss and ff from 02:32 UTC side by side), schematic
blocks and the extracted delay line.

| corner | trained dly_code | jitter at code 0 | buffer's own | jitter at the trained code | window | model eye | bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 33 | 0.924 ps | 0.150 ps | 1.017 ps | 0.970 UI by 600 mV (DAC) | 0.997 UI by 1200 mV | 561 s |
| ss | 17 | 1.022 ps | 0.167 ps | 1.075 ps | 0.964 UI by 558 mV (DAC) | 0.992 UI by 1140 mV | 524 s |
| ff | 47 | 0.398 ps | 0.268 ps | 0.975 ps | 0.966 UI by 642 mV (DAC) | 0.991 UI by 1260 mV | 561 s |

The trained-code deck cost 15 to 19 CPU s and the window 3 s. Other runs shared the
machine, and the delay sweep took 349 to 375 CPU s against 292 to 312 in the CI run above.

**The mismatch search's range was too narrow for 32 draws.** With 16 pairs at the codes nearest
0.3, 0.6 and 0.9 V and the 16-sampler deck's ±200 mV, one draw sat at 192.6 mV at tt and code 63
(0.90 V, sigma 52.1 mV) and one at 184.8 mV at slow-cold and code 35 (0.60 V, sigma 61.9 mV), in
`signoff sim benches/crossed.toml sampler --corner slow_cold --samples 0` from 23:34 UTC and the
same bench at tt from a copy of that configuration with the locked corners, from 23:35 UTC
(22 December, schematic). The range is now ±256 mV, over 4 sigma at slow-cold, and a bracket
that ends on either end of it fails the bench.

**The 96 searches cost 76 to 80 CPU s as three decks.** Those runs took 80.1 s at tt and 76.0 s at
slow-cold for a deck of 32 samplers at each code, against 14 s for the former 16. A single
transient at tt spent 2.2 s in the kit's mismatch expansion and 1.3 s parsing, then 2.2 s a
trial. The clock now rises 100 ps after the operating point instead of 500 ps, which gave the
same 32 thresholds at code 0 in a scratch run of the tt deck (23:37 UTC) and cut that deck from
26.7 to 19.0 CPU s, and one deck steps the same 32 samplers through the three codes. The next
runs of the same benches (23:38 UTC, side by side) took 60.2 s at tt and 63.8 s at slow-cold,
with every threshold within one bracket of the runs before. A high phase of 450 ps instead of
600 ps gave the same thresholds at all three codes at tt in a scratch copy (23:42 UTC) and saved
about 15 %, but it was not run at ss, where a decision 1 mV from threshold takes 481 ps, so it was
dropped.

**A longer time step moved the thresholds.** In scratch copies of the tt deck (23:37 and 23:42
UTC), a maximum step of 40 ps instead of 10 ps moved three of 32 thresholds at code 0 by one
bracket (0.78 mV) and saved a third of the CPU, and 20 ps moved 17 of 32 at code 63 and the
192.5 mV draw by 13 mV. The deck keeps 10 ps, and the bracket of 1 mV is no finer than that.

## Vref

**The Vref search stepped faster than the DAC settled (DR22).** The first rx_vref had six
transmission gates of 0.3 um in series, a 29 uA ladder and 2.7 pF of decoupling. In a transient
of the pin receiver with both samplers clocked at 1 GHz on PRBS7 (run here outside the benches,
schematic), the jump from code 32 to code 0 took 532 ns to come within half an LSB at tt and
851 ns at ss, against the 64 ns that a trial's 8 settling words gave it. At ss and mid-rail both
halves of every gate are nearly off (Vgs about 0.55 V). The select tree now has 6 um gates, the
ladder is 2 um wide and one 1.35 pF cap_cmim is left. The sequencer also holds back the first
trial after any Vref jump by 24 words: into the Vref search, into the second delay search (from
code 63 to the trained codes) and into every scan point.

**The code pins drove the select tree's gates directly.** With 6 um gates each code line carries
about 1 pF, and the deck's ideal code sources switched it in 40 ps. A one-LSB step then kicked
Vref 19 mV past its new value, sagged below it and crept up, so it took 50.5 ns at ss to come
within half an LSB (model bench at ss, schematic, 22 December), most of the 64 ns it has.
rx_vref now drives each level's gates from two inverters of its own, so a code pin sees one
inverter, and the same step takes 8 ns.

The model bench's runs at each corner (`signoff sim signoff/spodex.toml model --corner CORNER
--samples 0`, schematic, 22 December) measured the settling as the search sees it:

| corner | jump 32 to 0, to half an LSB | one LSB, 0 to 1 | settling words for them | jump's time constant | vref_tau_ns | ripple at the sampling edges | ladder current |
|---|---|---|---|---|---|---|---|
| tt | 38.5 ns | 5.5 ns | 256 ns and 64 ns | 10.8 ns | 9.6 | 3.0 mV p-p | 58 uA |
| ss | 46.5 ns | 8 ns | 256 ns and 64 ns | 13.4 ns | 11.5 | 2.1 mV p-p | 50 uA |
| ff | 32.5 ns | 5 ns | 256 ns and 64 ns | 9.1 ns | 8.2 | 3.3 mV p-p | 67 uA |

vref_tau_ns is what the view uses: the larger of the two first-order time constants that reach half
an LSB as late as the jump and the step. Without the 24 words of holdoff, the jump at ss would
still fit in 8 words, but a jump from code 63 to a trained code near 0 (about 4.8 time constants,
65 ns) would not. Training took 33.4 us at tt and ss on the lagging view, and with two attempts
that fail in the Vref search and a third that succeeds the holdoff adds about 0.6 us to the 80 us
of that path (counted, not run).

**The settling deck costs 44 to 70 CPU s a corner** in those runs, on a machine shared with other
runs, against the half minute planned for it. The samplers' edges force about 45 time points a
nanosecond, and the 200 PSP devices of the DAC and both samplers are evaluated at each, about
2 ms an iteration, so the deck holds each code only as long as its settling needs (106 ns in all).
The model bench took 569, 566 and 617 CPU s in all at tt, ss and ff in those runs, so at ff it
went over its 10 CPU minutes there; the last CI run had it at 7.2 to 7.6 minutes before the deck
was added.

**A logic case could not show the lag until its pass region met code 0.** With the eye between
codes 4 and 44, a 1000 ns lag still trained to the settled centre: the jump from mid code made
codes 0 to 5 pass, and the lag moved the upper edge by as much. The case now puts the eye's low
level under the DAC's range and its high level at code 46, so the region starts at code 0 and
only its upper edge moves. On the old sequencer and on the new one, a 1000 ns lag then trains
3 codes above the settled DAC (a miss) and a 300 ns lag one code (runs of the case here).
The case's own 100 ns lag trained one pin one code above the settled DAC and the others on it
in the logic bench's run (`signoff sim signoff/spodex.toml logic --corner tt`, 22 December,
model parameters at tt), inside its one code.
## Extraction

**Merged fingers lost their gate-to-contact capacitance.** spodex.extract wrote pre_layout=0 on
every merged device, as signoff's own extracted netlist does. With pre_layout=0 the kit's model
leaves out the capacitance between the gate and the contacts beside it, which the extraction is
then to supply, and Magic's extraction rules for SG13G2 have no such coupling. The merged devices
now keep the kit's default, pre_layout=1.

The unit test of the merge found it. It draws three devices with the kit's generator, extracts
each with Magic the way the project's extraction runs it, and simulates the transistors alone at
tt, with Magic's capacitors left out. Gate capacitance is the charge over a 1.2 V gate ramp
divided by 1.2 V, drain capacitance the same over a drain ramp with the gate off, and the current
flows at |vgs| = |vds| = 1.2 V. The schematic column is the single ng instance that xschem writes,
the other columns come from Magic's extraction. All are model figures from
`python3 -m pytest -q -s tests/test_extract.py` on 22 December, the pre_layout=0 column from the
same helpers on the merge as it was.

| device | figure | schematic | Magic's fingers | merged, pre_layout=0 | merged, pre_layout=1 |
|---|---|---|---|---|---|
| NMOS 4 x 1 um, l 0.13 um | gate | 5.557 fF | 6.745 fF | 3.906 fF | 5.557 fF |
| NMOS 4 x 1 um, l 0.13 um | drain | 2.441 fF | 3.035 fF | 1.990 fF | 2.441 fF |
| NMOS 4 x 1 um, l 0.13 um | current | 1.602 mA | 1.602 mA | 1.602 mA | 1.602 mA |
| PMOS 3 x 1.5 um, l 0.13 um | gate | 5.839 fF | 6.445 fF | 3.542 fF | 5.839 fF |
| PMOS 3 x 1.5 um, l 0.13 um | drain | 2.612 fF | 2.915 fF | 2.090 fF | 2.612 fF |
| PMOS 3 x 1.5 um, l 0.13 um | current | 0.945 mA | 0.945 mA | 0.945 mA | 0.945 mA |
| NMOS 2 x 3 um, l 0.5 um | gate | 29.68 fF | 30.88 fF | 27.01 fF | 29.68 fF |
| NMOS 2 x 3 um, l 0.5 um | drain | 3.917 fF | 4.515 fF | 3.244 fF | 3.917 fF |
| NMOS 2 x 3 um, l 0.5 um | current | 1.491 mA | 1.491 mA | 1.491 mA | 1.491 mA |

The merge itself is right. With the same pre_layout the merged device equals the schematic device
in all three figures, because the summed areas and perimeters are exactly the ones the kit
computes for ng fingers. Fingers left apart carry the kit's outer fringe once per finger, which
adds 2(n - 1) fringes to the gate and n - 1 to the drain (0.2 fF for each um of NMOS finger,
0.1 fF for PMOS). Magic gave the first NMOS 0.24 fF of gate-to-drain and gate-to-source coupling,
a seventh of the 1.65 fF that pre_layout=0 took away, and that seventh is now counted twice.

The figures below are from `signoff sim signoff/spodex.toml BENCH --corner C --samples 0` on the
extracted line, all on 22 December between 02:17 and 03:36 UTC. At tt the strobe bench read the
strobe delay at codes 0, 64 and 127 as 743.5, 1625.5 and 2508.8 ps before the change and 801.2,
1801.5 and 2792.1 ps after, so the span went from 1765 to 1991 ps.

At ss the model bench swept the line's 128 codes. The fine steps stayed near 12 ps (median 13.6 ps
before, 12.2 ps after), but the step at every coarse boundary grew from 21.5 to 24.1 ps before to
33.0 to 36.9 ps after, because the taps slowed with their heavier gates and the fine unit's range
did not follow. The largest step is 36.9 ps at code 79 against the 25 ps limit (24.1 ps at code 19
before), and the span 2267 ps (2022 ps before). The same run then stopped at code 0 of the strobe
path, where the duty still moved 0.101 % over the read window against the bench's 0.1 %, so none
of its rows was measured at ss. The lane bench at ss stopped at the same point. The strobe bench
at ss met its duty row (49.95 to 50.15 %).

At tt and ff the model and lane benches ran through and met every row they judge there. The
largest step read 27.9 ps at tt and 25.3 ps at ff, and the span 1977 ps at tt and 1787 ps at ff.
The step row is judged at ss only. The strobe bench's mismatch samples and the crossed corners
were not run after the change. The fine unit has to be sized again for the new tap delay, and
until then dline_step and the rows that the ss stop takes with it stand on the pending list.

## Delay line

**The largest step read 36.9 ps at ss once the extraction kept its gate-to-contact capacitance.**
The taps slowed with their heavier gates to a coarse step of 70 to 74 ps at ss, but the fine unit's
three steps still added only about 37 ps, so every coarse boundary step came out at 33.0 to 36.9 ps
against the 25 ps row (Extraction, above). Two things kept the fine range short. The 1 um switches
hid part of each cap at ss, and the first cap switched in moves the line more than each later one
(15.2, 12.0 and 9.9 ps for the three fine steps at ss, medians over the 32 taps). The fine unit then
got 1.6 um switches, a 5.0 x 2.4 um cap on code0 and two 6.7 x 2.4 um plates on code1, so code1
holds 2.7 times code0's area. The plates are 0.2 um shorter than before, which keeps the cell under
the mux's vdd line with the taller switches. At 2.6 um the cell reached past that line, and LVS
found linep shorted to linen and to vdd.

The sizes were chosen on copies of the extracted netlist with the fine caps' and switches' widths
edited by hand, each run through a short sweep of codes 60 to 64 and 76 to 84 at ss with spodex.dline
(`signoff sim` on a scratch configuration, 22 December 03:54 to 04:10 UTC). Code 79 was the worst
boundary of the full sweep.

| trial | code0 cap (um) | code1 caps (um) | switches (um) | step 79 at ss (ps) | largest fine step at ss (ps) |
|---|---|---|---|---|---|
| A | 5.0 x 2.6 | 2 of 5.0 x 2.6 | 1.0, 2 x 1.0 | 29.1 | 19.6 |
| B | 5.0 x 2.6 | 2 of 5.0 x 2.6 | 1.4, 2 x 1.4 | 26.5 | 20.7 |
| C | 5.6 x 2.6 | 2 of 5.6 x 2.6 | 1.6, 2 x 1.6 | 22.6 | 22.9 |
| D | 4.6 x 2.6 | 2 of 6.2 x 2.6 | 1.6, 2 x 1.6 | 22.5 | 22.7 |
| E | 5.0 x 2.6 | 2 of 6.0 x 2.6 | 1.6, 2 x 1.6 | 22.4 | 21.0 |
| F | 5.6 x 2.6 | 2 of 5.6 x 2.6 | 2.0, 2 x 2.0 | 21.8 | 23.2 |
| G | 4.8 x 2.6 | 2 of 6.4 x 2.6 | 1.6, 2 x 1.6 | 21.5 | 22.8 |

C and F put the first fine step close to 25 ps, and the first step varied by 3 ps from tap to tap
in the full sweep. G left 4.7 ps between codes 111 and 112 at ff. D was drawn, with the same areas
on the shorter plates.

On the drawn block, the model bench (`signoff sim signoff/spodex.toml model --corner C --samples 0`,
extracted line, started 22 December between 04:19 and 04:35 UTC) swept all 128 codes and met
every row it judges at each corner. The three fine steps are not equal. The middle one, where
code1's plates replace code0's, is the largest.

| corner | first fine step (ps) | second (ps) | third (ps) | coarse boundary (ps) | largest step (ps) | smallest step (ps) | span (ps) |
|---|---|---|---|---|---|---|---|
| tt | 17.5 to 18.6 | 22.6 to 24.5 | 9.2 to 10.6 | 8.7 to 12.1 | 24.5 at code 49 | 8.7 at code 63 | 1993 |
| ss | 17.2 to 20.2 | 21.2 to 23.5 | 8.2 to 10.8 | 18.3 to 21.8 | 23.5 at code 37 | 8.2 at code 2 | 2282 |
| ff | 15.3 to 17.9 | 22.4 to 23.6 | 9.5 to 10.3 | 5.2 to 8.8 | 23.6 at code 49 | 5.2 at code 111 | 1803 |

Only ss is judged for the largest step. The fine range was then 0.70 to 0.74 of a coarse step at ss,
0.81 to 0.86 at tt and 0.85 to 0.90 at ff, so ff has the least room left before a step goes backwards.

**The model and lane benches stopped at code 0 of the strobe path at ss.** Their cold start of
dqs_path was read over the four periods that end at 18 ns, where on the extracted line at ss the
duty still moved 0.106 % (0.101 % with the old fine unit), against the 0.1 % settling test. The
figures here are from one 24 ns cold start at code 0 read at every whole ns (doc/strobe.md, Bench). The
loop had not lost its lock. The duty undershoots to 49.89 % near 14 ns and then creeps back to
50.16 % with the compressed loop gain near lock, so the window at 18 ns sat on that slow tail. The
cold start is now read at 22 ns, where it moved 0.039 %. The mismatch samples still read code 0 at
18 ns (doc/strobe.md, Bench). The planted fault with dcc's filters swapped, which uses the same cold
start, was still caught at 22 ns: `python3 tests/faults/model_window.py` on a patched copy
(ended 22 December 04:50 UTC) read a duty of 28.5 % and lost 0.428 UI of the trained window.

**The strobe bench then stopped at code 127 at ss.** With every fine cap switched in, the step from
64 to 127 leaves trim further from its new value, and 8 ns after release the duty still moved
0.28 % over the read window (`signoff sim signoff/spodex.toml strobe --corner ss --samples 0`,
extracted line, 22 December 04:20 UTC). The bench now gives the loop 16 ns after each release, and
at ss it passes with duties of 49.95, 50.15 and 50.11 % at codes 0, 64 and 127 (04:29 UTC). The
run costs a fifth to a third more CPU, 124 and 141 s at tt and ff against 104 and 108 s, which is
over the bench's 2 CPU minutes and stands on the pending list (doc/strobe.md, Results, extracted
line).

With both changes the lane at ss ran through (`signoff sim signoff/spodex.toml lane --corner ss
--samples 0`, extracted line, 22 December 04:30 UTC): no errors in 137 bits, an eye of 1142 mV and
0.95 UI, and the model within 0.16 % of the eye height and 0.35 % of its width.

**The StrongARM's kickback broke Vref's settling at tt and ff.** On the 1.35 pF DAC the new
sampler pair's kickback left 8 to 9 mV p-p of pattern-dependent ripple on Vref at the sampling
edges at tt, so after the one-LSB step Vref never stayed within half an LSB (4.76 mV) for the
deck's 8 ns, and the model and lane benches stopped at tt and ff (CI run on a clean clone of
80072c9, 22 December 05:03 UTC). The ladder is now 2.8 um wide (about 81 uA at tt and 94 uA at
ff) and the decoupling 2.7 pF. In the settling deck alone on that run's netlists with the new
DAC, the ripple is 1.9, 1.4 and 2.4 mV p-p at tt, ss and ff, and Vref comes within half an LSB
in 59, 82.5 and 45 ns after the jump to code 0 and in 5 to 5.5 ns after the one-LSB step, against
256 and 64 ns of settling words. The deck holds code 0 for 104 ns instead of 72 to see the
slower jump settle.

**The sampler clock's delay went backwards at every tap boundary.** The sweep read each code at
the line's differential output, before cml_d2s and clk_drv, so the delay rows judged a node that
no sampler sees. Read at clk_e and clk_o rising instead (one transient of codes 0 and 60 to 68
through spodex.dline.sweep on the extracted line at ss, 23 December), the fine unit of 5.0 x 2.4 um
and two 6.7 x 2.4 um plates gave fine steps of 16 to 42 ps and tap boundaries of -15 to -20 ps.
At tt and ff clk_e's boundaries went back by 14 to 19 ps in the same deck with two-period holds. The caps cut the line's differential swing
at ss from 0.75 V at fine code 0 to 0.45 V at fine code 3, and the converter and clk_drv take
longer on that smaller and slower edge, so a fine code moved the clock 1.5 to 1.9 times as far as
the line's zero crossing.

A cml_buf between the fine caps and the converter was not enough. On a copy of the extraction,
with or without the buffer's own MIM, the converter's steps over codes 64 to 68 at ss stayed at 25,
28, 12 and 8 ps, as without the buffer, because a linear stage passes the smaller swing on, and
clk_e's boundary step still went back by 2.5 ps.

The fine unit is now sized on the sampler clock, with a 3.5 x 2.4 um cap on code0, two 3.4 x
2.4 um plates on code1 and the same 1.6 um switches. At fine code 3 the swing at ss now falls to
0.57 V. The widths were chosen on copies of the extraction with only the cap widths edited, each
run through one transient at ss and some at ff. T1 to T3 read codes 0 and 60 to 68, U1 and U3 also
0 to 5 and 123 to 127, and U2, W1 and W2 also 27 to 33, 91 to 96 and 119 to 127. Fine codes
were held 2.5 periods, tap changes 3 and changes of tap-mux group 4. The figures are the extremes over
clk_e and clk_o.

| trial | code0 cap (um) | code1 caps (um) | steps at ss (ps) | steps at ff (ps) |
|---|---|---|---|---|
| T1 | 3.0 x 2.4 | 2 of 3.4 x 2.4 | 12.7 to 22.6 | |
| T2 | 2.5 x 2.4 | 2 of 3.0 x 2.4 | 10.9 to 26.1 | |
| T3 | 3.5 x 2.4 | 2 of 4.0 x 2.4 | 9.2 to 25.8 | |
| U1 | 3.3 x 2.4 | 2 of 3.1 x 2.4 | 14.5 to 24.2 | 9.5 to 23.7 |
| U2 | 3.2 x 2.4 | 2 of 3.2 x 2.4 | 13.7 to 22.6 | 9.4 to 23.5 |
| U3 | 3.4 x 2.4 | 2 of 3.0 x 2.4 | 14.6 to 24.7 | 9.5 to 24.0 |
| W1 | 3.5 x 2.4 | 2 of 3.4 x 2.4 | 14.7 to 21.9 | 9.8 to 21.0 |
| W2 | 3.6 x 2.4 | 2 of 3.3 x 2.4 | 15.2 to 22.6 | 10.2 to 21.3 |

W1 was drawn. On the redrawn block the same codes gave 14.9 to 21.9 ps at ss, 12.3 to 20.9 ps at
tt and 10.1 to 21.4 ps at ff. The line's own output now has boundary steps of up to 37 ps at ss.

Reading at the clock also needed longer holds. After a fine-code change the first clock edge was
off by up to 7 ps at ss and the second came within 1.0 ps of a code held 5 ns, so fine codes are
held 2.5 periods instead of 2. A change of tap-mux group leaves the clock dead for two periods at
ss, where the line's output was dead for half a period, so the group change and the code after it
are held four. The full sweep now covers 355 ns instead of 297 ns, and took 288 to 365 CPU s
against 270 to 300 s.

## Transmitter jitter

**One .noise at the pad, with the chain held at the crossing, read 734 V rms.** A scratch deck of
the 1 GHz ser8 stage, tx_predrv and tx_drv into chan_4mm, held by the jitter decks' servo, gave
0.33 V per root Hz at the pad at 1 MHz (tt, schematic, 22 December about 23:40 UTC). Every
inverter sits at its switching level with a gain of 5 to 40, so the chain's gain from ck1g to
the pad is about 8e6 at 1 MHz, and ck_split's cross-coupled pair and the predriver's
non-overlap loop regenerate. Taking each stage's own noise as its output's noise less its
input's times the gain, as the strobe path does for one delay buffer, left 550 V at the pad,
because the loops carry noise around the stage under test. Each node is now run with every
other node tied to its level through 1 ohm, which gives 0.2 to 3.5 mV a node (model bench at tt,
22 December 23:46 UTC).

**The servo settled the DQ chain with the pad at a rail.** ser_mux2's latch is opaque while ck is
high, and with ck1g unbounded Newton found a point where the latch held the wrong d1 and ck1g
sat far past the supply. The servo's output is now bounded to the supplies with a tanh, each
mux's latch is tied to the d1 it took while ck was low for the operating point only, and the
deck fails where the pad is more than 1 mV from the crossing or where source stepping failed.

**One servo could not hold both strobe pads at the crossing.** t and c switch at ck1g levels a
little apart and each chain has a gain of several million, so t - c reaches zero only with both
pads at the same rail. Each pad is now held in a run of its own, and the pair's jitter is formed
from the two pads' with their slopes as weights. With gmin stepping turned off, as the strobe path
runs, the operating point with c held did not converge, so these decks keep it.
