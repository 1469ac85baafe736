Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the cases below
are the faults that could be shown with a concrete failing case. Each row gives the fix now in
the design and the run or test that covers it. A row whose test has not been built says so, and
its case is listed in signoff/pending until the test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The strobe took ck1g straight to its driver while data passed a clock buffer and the
       last mux, so DQS left about 100 ps ahead of DQ at tt and up to 200 ps at ss. Codes trained
       on a model without that skew would sample 0.35 UI early at ss.
     - Risks PRBS errors at ss
     - dqs_drv is fed by two replica ser_mux2 cells with the same ck_split buffering as the last
       serializer stage.
     - The transmitter bench in the lane bench prints tx_skew_ps at every corner it runs, and the
       lane prints sample_offset_ui (the sampling instant against the transistor eye's centre).
   * - DR2
     - About twenty CML stages in series add 1 to 2 % of duty spread under mismatch, so a fixed
       set of 30 seeds can land outside 47 to 53 % and fail every landing.
     - Blocks duty_mismatch
     - dcc averages clk_e against clk_o and trims cml_d2s.
     - The strobe bench prints duty at codes 0, 64 and 127 at tt, ss and ff and in 30 fixed-seed
       mismatch samples at tt (rows duty and duty_mismatch).
   * - DR3
     - The last tap had no successor and so half the load, which made the step from code 59 to
       60 negative at every corner.
     - Blocks dline_monotonic
     - A 33rd cml_buf loads the last tap.
     - The 128-code sweep in the model bench prints every step, the minimum step and the boundary
       steps at tt, ss and ff on the extracted line (row dline_monotonic).
   * - DR4
     - cap_cmim and gate capacitance move apart over corners, so a quarter-step fine unit grows
       to 0.28 of a step at ss, and unequal routes between mux levels add about 11 ps to group
       boundary steps.
     - Risks dline_step
     - Fine units sized on the sampler clock, where the three fine steps and the tap boundary
       come near a quarter tap, and routes between mux levels matched within 2 fF a side. On the
       drawn line the routes between levels are padded to one length between vss shields: 0.23 fF
       apart from level 1 and 0.10 fF from level 2, p against n within 1.08 fF
       (spodex/layout.py on the extraction). Units sized at the line's output once reached 1.2
       taps at clk_e, because the converter slows on their smaller swing, so every boundary went
       backwards.
     - The full sweep on the extracted line in the model bench at tt, ss and ff, read at clk_e
       and clk_o rising (rows dline_step, dline_monotonic and dline_span).
   * - DR5
     - Sixteen taps could not hold one UI plus a whole eye at ff, so the search would see a
       window clipped by the end of the range.
     - Risks prbs_errors and window_width
     - 32 taps with a coarse-then-fine search.
     - The model bench's sweep prints the span at ff (row dline_span), and the logic bench has a
       case with the window at the top of the delay range.
   * - DR6
     - The model's eye had no crosstalk and no transmitter duty error, so it would read about 39 %
       wider than the lane at ss.
     - Risks model_width
     - The model adds both aggressors' far-end responses and separate rising and falling steps,
       and ser8's even and odd bit widths.
     - The lane drives both aggressors, the model sums their responses, and the lane bench prints
       the model's eye against the transistors' at every corner (rows model_height and
       model_width). `make lane-quiet` holds both aggressors low, recorded at tt in doc/model.md
       (0.26 % and 0.12 % between lane and model).
   * - DR7
     - An NMOS StrongARM is dead for Vref below about 0.5 V, so the scan would end at the
       sampler's limit rather than the eye's.
     - Degrades scan and model agreement
     - rx_sampler has a PMOS input pair.
     - The sampler bench in the lane bench prints the decision time at Vref from 0.30 to 0.90 V.
   * - DR8
     - A self-seeded PRBS checker fed all zeros counts no errors, so a dead pin could pass
       training, and one wrong bit raised the other sampler's count too.
     - Blocks no_window_timeout
     - One checker per sampler, and a code passes only where each checker locked to a nonzero
       PRBS7 state (one fed zeros locks to the all-zero state) and counted no errored word.
     - Logic bench cases: the eye collapsed to its mean in both retry orders, one pin stuck at 0,
       the strobe stopped, samplers at +40 and -40 mV read back from the scan, and one injected
       error raising exactly one count.
   * - DR9
     - With 64 codes of 40 words each, a window found only at the second quarter point ended
       after 100 us.
     - Fails train_time in that case
     - 24 words a code and the coarse-then-fine search, with a watchdog at 96 us.
     - Logic bench cases with the window only at the upper quarter point and with one pin off
       centre, both done before 100 us.
   * - DR10
     - A delay code change while the strobe runs can briefly select a tap up to three steps
       away and cut a sampler clock pulse short.
     - Degrades mission-mode framing
     - Codes change only in training or while idle. The logic raises dcc_hold one word before it
       changes the delay code and drops it four words after the last change, and dcc keeps its
       trim while hold is high, so the loop never answers the cut or stretched pulse.
     - `make dr10`: the strobe path at ss stepping codes 31 to 32, 63 to 64 and 127 to 0 under
       hold while running, recorded in doc/strobe.md (two periods to recover at each step). The
       logic bench checks in every case that dcc_hold is high across every delay-code change,
       and tests/test_logic_fault.py shows that a copy which changes the code as hold rises fails.
   * - DR11
     - One ngspice run per code would add about 40 minutes a corner.
     - CI time
     - The sweep is one transient holding each code for three strobe periods.
     - The model bench's sweep, and the recorded time of the whole signoff run.
   * - DR12
     - The strobe path's power was understated by about a third.
     - Energy margin
     - The budget carries about 18 mW for the strobe path.
     - The lane prints energy per supply beside the total.
   * - DR13
     - The delay search can step over a closed gap narrower than one tap (a 50 ps gap and a
       57 ps tap at ff), join two eyes into one passing run and train onto the data crossing,
       because the self-seeded checkers accept whatever bits arrive.
     - Risks prbs_errors at ff
     - A passing run must also keep the received PRBS phase: the run ends where neighbouring
       passing codes see the pattern shifted by an odd number of bits.
     - The logic bench's case with a closed gap narrower than one tap between two eyes, and a
       unit test that applies a copy of dly_search without the phase rule and sees that case
       fail.
   * - DR14
     - Nothing restores bit and word alignment after training, so with the eye one UI later the
       even sampler takes odd bits and user words arrive rotated by one bit.
     - User data corrupted while training reports done
     - After the last delay search a marker is sent on DQ0, its bit offset found, and one common
       bit slip applied to every pin's DBI-decoded word (the pins share the slip, so a DQ beat and
       its DBI bit stay paired).
     - The logic bench's case that trains on an eye one UI late and compares user words end to
       end.
   * - DR15
     - The bench plan cost about 400 CPU minutes at the first lane's measured rates (8.4 CPU s a
       simulated bit, block benches repeated in the model and lane benches, 30 strobe samples),
       over the 200 CPU minutes that let CI land on a two-core machine.
     - CI time
     - The other pins' sixteen samplers became two m=8 instances (clk_e and clk_o edges within
       0.46 ps, a third off the transient), the TX bench runs eight words, the lane trains on 32
       taps plus one tap's fine steps, and the strobe bench settles once and steps its codes.
       Decks go straight to source stepping, the delay sweep holds a fine-cap change two periods,
       and a faster dcc lets the lane start comparing after 12 ns. The strobe mismatch samples
       run two cold starts on lumped sampler loads at a 20 ps step limit. The whole CI run of
       21 December at 14:48 UTC took 175 CPU minutes and 30.1 minutes. With the planted faults it
       took 209 CPU minutes and 40.5 minutes at 16:43 UTC. With the flow added and no block
       runs shared between benches, the CI run of 22 December at 01:32 UTC took 98.5 CPU
       minutes and 17.2 minutes. With KLU in the large decks, the Vref line as one dc sweep and
       no plain Newton operating point in the strobe decks, the CI run of 22 December at
       18:35 UTC took 96.7 CPU minutes and 18.4 minutes with every bench inside its budget, but
       the mismatch samples took 20.4 CPU minutes in the release run an hour earlier, so they
       have no margin (signoff/pending, samples_cpu).
     - Every command bench prints cpu_s, and the README carries the whole run's CPU and wall time.
   * - DR16
     - Starting dcc from a stored trim skips none of its settling, because the averaging nodes
       start at the rails while the strobe rests.
     - Risks duty_mismatch if duty is read early
     - A faster loop: dcc settles in 5.6 to 10.8 ns from a cold start (12 to 21 ns before), so
       every bench starts it cold and reads it only after it has settled. The lane compares bits
       only after every period mean of the trim stays within 5 mV of its final value. Each
       mismatch sample starts code 0 from the loop state that its cold start at code 127 left.
       A start from mid-rail loop nodes under hold was tried and moved the samples' duty past
       0.03 % (see Design failures).
     - The lane prints trim_settled_ns and trim_drift_mv, and the strobe bench the trim's drift
       over its read window, in the nominal runs and in each of the 30 mismatch samples.
   * - DR17
     - The sampler bench read its Vref codes out of ngspice's log and crashed at slow-cold, where a
       gmin-stepping note split a printed line.
     - Bench crash
     - Every figure is written by ngspice into its own file (wrdata, echo to a file).
     - `make crossed` at slow-cold.
   * - DR18
     - The double-tail sampler took 359 ps at slow-cold at the top of the Vref range, over its
       350 ps budget, and was not the StrongARM that the specification names.
     - Budget miss at a crossed corner
     - rx_sampler is a complementary-input StrongARM with one latch (DR21). Its PMOS tail is
       switched by the inverted clock, and clocked sinks discharge the latch's source nodes where
       the NMOS pair is off, so the latch current no longer waits on a starved pair. It decides
       in 307 ps at slow-cold and 314 ps at ss (schematic, sampler bench runs of 22 December).
     - The sampler bench at tt, ss and ff inside the model and lane benches, and `make crossed`
       at the four crossings (doc/crossed.md).
   * - DR19
     - The leaf schematics are grids of devices joined by net labels, not drawn circuits.
     - Review and maintenance
     - Every leaf is drawn in its topology and joined by wires, with labels for ports and long
       nets. rx_vref's 63 ladder units are one instance array between bus labels.
     - A device-by-device comparison of each redrawn leaf's netlist, at the sizes it had, with
       the one it replaced: no device differed in any of the sixteen. Later size changes in
       rx_sampler, cml_buf and cml_fine, and the removed wire loads, came as changes of their
       own. rx_vref's sheet replaced the script that wrote it with its netlist unchanged, and
       tests/test_schematics.py checks the built netlist's ladder chain and that each code
       joins vref to its own tap.
   * - DR20
     - dcc settled in 26.6 ns with ff devices and wcs passives at -40 C, past the lane's 25 ns
       settling window.
     - Degrades the first compared bits
     - The faster loop settles in 9.7 ns with ff devices and wcs passives at -40 C, and the lane
       finds dcc's settling in the trim and compares from there.
     - The lane's trim_settled_ns at every corner, and `make crossed`.
   * - DR21
     - The NMOS-input and PMOS-input double-tail cores both drove q and qb at full strength. With
       5 mV of offset on one input device, inputs 1 to 4 mV below Vref left q and qb near
       mid-rail for the whole phase, and the outcome followed the previous bit.
     - Degrades the scan and any smaller eye
     - One regenerative latch, into which both input pairs steer current, with every internal
       node reset in the low phase and an SR latch behind isolating inverters. A data edge after
       the decision cannot flip the latch, because the PMOS tail stays under one sink's current.
     - The sampler bench at every corner: inputs 1 mV either side of the threshold after each
       previous decision (sampler_valid_1mv_ps, sampler_hysteresis_mv), hold periods with the
       input swinging after each decision (sampler_hold_errors), and a fixed-seed mismatch run
       of 32 samplers at three Vref codes whose draws set each pin's offsets in the model
       (sampler_mm_codeC_sigma_mv).
   * - DR22
     - A tried Vref code got 8 words (64 ns) to settle, but rx_vref took 1.1 us to come within
       half an LSB at ss, so a pass region that ends inside the DAC's range trained about 4 codes
       off.
     - Wrong Vref code on a smaller eye
     - The select tree's gates are 6 um and driven by the DAC's own code inverters, the ladder
       is 2.8 um wide and draws 81 uA at tt and 94 uA at ff, and 2.7 pF of cap_cmim holds the
       StrongARMs' kickback. A trial after a jump of Vref waits 24 words more. vref_view
       follows the DAC with a first-order lag at the measured time constant.
     - The model bench's Vref settling deck at every corner (spodex/vref.py, which fails where
       Vref is not within half an LSB inside its holds, shorter than the trial's words), and the
       logic bench's case dr22_vref_lag, which trains on a lagging DAC within one code of a
       settled one.
   * - DR23
     - The window at 1e-12 came out wider than the noise-free eye. The eye was measured too
       narrow: one refold only halves the clock edges' distance from an eye nearly a UI wide.
       The statistical eye also started at a different bit from the PRBS eye.
     - Overstated margin
     - The window and the model's PRBS eye judge the same 254 instants, two whole PRBS7 periods
       on both samplers, and the eye is folded until its open run ends inside the fold. The
       window's height is taken only over the Vref DAC's range and printed as clipped there.
     - The model bench fails where the window is wider or taller than its own eye or taller
       than the DAC's range (spodex.stateye.check_window, tests/test_model_stateye.py).
   * - DR24
     - The model and lane benches shared block runs through a store, so a row could stand on
       another bench's simulation.
     - Breaks the rule that benches share no results
     - The store is gone. The lane and model benches each simulate the block decks that their
       rows stand on, and the lane keeps its shorter delay table.
     - No file of the project reads another bench's folder or build/; the CI run of 22 December
       at 01:32 UTC gave every value of the earlier runs with the store.
   * - DR25
     - The logic synthesised to 19,271 cells in the kit's mapping, and the flow spent its
       global-routing repair on a half-cycle path from tx_user through dbi_enc into the
       gearbox (about -5 ns at slow). Detailed routing did not finish in 60 CPU minutes.
     - Blocks the six flow rows
     - The transmit word is registered on clk_word after DBI, so only the gearbox's byte mux
       sits on the half cycle. The checkers, searches, PRBS generator and alignment were
       rewritten to 8,682 cells (8,582 after the Vref holdoff), and global routing cuts Metal2's capacity hardest. The flow
       routes on up to four threads.
     - The flow bench in signoff/spodex.toml (route violations, setup and hold slack at slow and
       fast, derate, cells and cpu_s). The cell count stays over the 7,000 of the flow's budget
       and is listed in signoff/pending (flow_cells).

   * - DR26
     - The strobe path's .noise was run at delay code 0, one buffer, while training picks
       codes four to eleven buffers longer.
     - Understated jitter
     - After training, the jitter deck runs again at the trained code. One buffer's own noise is
       taken from it and added once for each further tap, and the window uses the larger of the
       code-0 and trained-code figures.
     - The model bench prints rj_code, rj_trained_ps_rms and rj_ps_rms at every corner
       (tests/test_jitter.py).
   * - DR27
     - spodex/extract.py merged Magic's fingers into one device and moved the span, and nothing
       showed the merge right.
     - Unproven extracted figures
     - The merge is exact, but the merged devices were written with pre_layout=0, which drops
       the gate-to-contact capacitance that Magic's rules do not extract (30 % of a 4 x 1 um
       NMOS's gate). They are now written with pre_layout=1, and the delay line's fine unit was
       resized for the slower taps.
     - tests/test_extract.py draws three fingered devices in Magic, extracts them and compares
       gate and drain capacitance and drain current, merged against the kit's schematic device
       within 2 %. signoff extract's own netlist keeps pre_layout=0 (signoff/pending,
       extract_pre_layout).
   * - DR28
     - rx_sampler, dcc and cml_bias were simulated without wire loads. On the sampler's
       regeneration nodes 1 to 2 fF of wire took an input 1 mV past Vref to 580 ps at ss,
       past its 500 ps.
     - Blocks the sampler's timing at ss and slow-cold
     - rx_sampler and cml_bias carry estimated cparasitic loads on every routed node, each
       with the length and layer it assumes, and the sampler was resized until its timing held.
       dcc has its loads too, with a 2 kohm resistor in series with its 55 fF integrator,
       because without the zero no integrator suited both ss and the tt samples.
     - The sampler bench at tt, ss and ff inside the model bench and at slow-cold in
       `make crossed`; the strobe bench at tt, ss and ff and its 30 samples for dcc;
       tests/test_wire_loads.py, which fails for a leaf outside the drawn
       block that netlists without a wire load unless it stands on the pending list, and the
       node checks in tests/test_sampler.py and tests/test_schematics.py.
   * - DR29
     - The sampler's hysteresis was taken with a 20 mV history, while lane data swings to the
       rails. At ss and Vref 0.9 V a rail history moved the threshold by several millivolts.
     - Understated hysteresis in the model
     - The sampler bench also takes the previous input at a rail, leaving it half a UI before
       the deciding edge as a trained lane's data does, at Vref 0.3, 0.6 and 0.9 V. The model
       takes the three signed figures, interpolated in Vref, and moves each bit's threshold by
       half of it with the bit before it on the line (one rule, linkmodel.threshold_shift, that
       the statistical eye and chan_view.sv share).
     - The model bench prints sampler_hysteresis_rail_mv at every corner it runs
       (tests/test_sampler.py, tests/test_model.py, tests/test_chan_view.py).
   * - DR30
     - rx_sampler.sch and rx_vref.sch were written by scripts.
     - Leaf sheets not drawn as circuits
     - Both sheets are their own sources and the scripts are gone. The ladder's 63 unit
       segments are one instance array (Runit[62:0]) on bus nets, and both netlists came out
       the same device for device.
     - tests/test_schematics.py checks the ladder's chain and the tap tree on the netlist as
       built. No file in xschem/ writes a schematic.
   * - DR31
     - The 1e-12 window counts the receive path's device noise at one sampler pair.
     - Overstated window
     - The sampler bench draws 32 samplers and finds each one's offset at the DAC codes
       nearest 0.3, 0.6 and 0.9 V. Pin p takes draw 2p as its even sampler and draw 2p + 1 as
       its odd one, the logic trains on them, and the window is taken on every pin at its own
       Vref code and printed at the worst. The DQ and strobe transmitters' random jitter, from
       .noise of every stage node at the pad's crossing, adds in quadrature to the strobe
       path's. The latch and reset devices' noise is estimated from kT/C on pa, pb, oa and ob
       with an allowance for regeneration, referred to the input by the threshold shift of a
       known charge, and added to the input pairs' noise.
     - The model bench prints the offsets' spread at each code (sampler_mm_codeC_*), both
       transmitters' jitter (tx_rj_ps_rms, dqs_tx_rj_ps_rms), the latch noise
       (sampler_latch_noise_mv_rms), every pin's window and the worst pin's under window_ui and
       window_mv (tests/test_model_stateye.py, tests/test_tx_jitter.py, tests/test_sampler_latch.py,
       tests/test_model.py). The README names what the window still leaves out.