# Spodex

Spodex is one data byte of a stacked-memory port in the style of HBM, in IHP SG13G2 1.2 V CMOS:
eight DQ pins and a DBI pin at 2 Gb/s each over 4 mm of silicon interposer, with a differential
strobe at 1 GHz forwarded beside them. The transmitter is plain CMOS. The receiver samples each
pin with an even and an odd StrongARM against its own Vref, and the strobe that clocks them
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

Every figure below is from simulation of the schematics (no layout is drawn yet). They come from
the CI run of 2026-12-20 on a clean clone (`.ci/run`, which ran `signoff run` on
signoff/spodex.toml and ended in SIGNOFF OPEN), where the lane bench (`python3 -m spodex.bench
lane`) ran at each corner on the codes that its provisional rule chose there. Nothing here comes
from the model, which is not built yet.

| specification row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| PRBS7 bit errors on transistors, bits compared | 0 errors, at least 127 bits | 0 of 142 | 0 of 142 | 0 of 142 | met (prbs_errors_tt, prbs_bits_tt, prbs_errors, prbs_bits) |
| data eye height at the sampler input | at least 500 mV at ss | 1203 mV | 1141 mV | 1264 mV | met on the schematic strobe path |
| data eye width at the sampler input | at least 0.6 UI at ss | 0.99 UI | 0.99 UI | 0.99 UI | met on the schematic strobe path |
| energy per DQ bit with a ninth of the strobe path | at most 3.6 pJ at tt | 1.88 pJ | 1.64 pJ | 2.14 pJ | met |
| energy per DQ bit, stretch | at most 2.5 pJ at tt | 1.88 pJ | | | met |
| delay line span (extracted line) | at least 600 ps at ff | 1785 ps | 2108 ps | 1565 ps | schematic figure; row pending |
| delay line smallest step | at least 0 ps | 11.0 ps | 12.3 ps | 9.4 ps | schematic figure; row pending |
| delay line largest step | at most 25 ps at ss | 20.9 ps | 24.8 ps | 21.3 ps | schematic figure; row pending |
| codes (provisional rule) | | dly 8, vref 32 | dly 117, vref 31 | dly 59, vref 32 | |
| sampler clock duty, mismatch, model rows, logic, flow | | | | | not built yet (signoff/pending) |

The delay line rows belong to the model bench, which is not built, so they stay pending although
the lane bench's sweep prints them. The eye rows are judged on the schematic strobe path, because
the drawn and extracted line is not built yet either.

Energy at tt splits into 0.81 pJ for the DQ transmitter, 0.16 pJ for the DQ receiver, 0.29 pJ
for a ninth of the strobe transmitter and 0.62 pJ for a ninth of the strobe receive path. The
lane's transient of 97 ns took 27, 25 and 29 CPU minutes at tt, ss and ff, about 8 CPU seconds
a simulated bit, and the whole CI run 52 minutes on 8 cores.

| block figure (schematic) | tt | ss | ff | budget |
|---|---|---|---|---|
| DQ to DQS launch skew | 2.3 ps | 2.7 ps | 0.9 ps | at most 30 ps |
| far-end 20-80 % edge | 48 ps | 80 ps | 33 ps | under 120 ps |
| ser8 even and odd bit widths | 500.5 / 499.6 ps | 500.8 / 499.4 ps | 501.0 / 499.1 ps | |
| ck1g edge to DQ pad | 490 ps | 692 ps | 353 ps | |
| sampler decision time, worst over Vref 0.30 to 0.90 V at 20 mV | 239 ps | 338 ps | 174 ps | at most 350 ps |
| Vref at codes 0 and 63 | 0.300 / 0.900 V | 0.291 / 0.849 V | 0.309 / 0.951 V | 0.30 / 0.90 V at 1.2 V |
| strobe path delay at code 0 (pad crossing to clk_e) | 637 ps | 798 ps | 529 ps | |
| delay line current with receiver and bias | 7.8 mA | 6.9 mA | 8.6 mA | |

The eye at the sampler input at tt is in doc/plots/eye_tt.png, drawn by `make plots` from a
`signoff sim` run of the lane at tt on the same codes as CI's, and the channel's loss and
crosstalk in doc/plots/channel_loss.png. The channel loses 2.0 dB at 1 GHz (|S21| between 50 ohm
ports at its bumps with the 200 fF end capacitances included) and loads the driver with 1.08 pF.

## Blocks

Every leaf is an xschem schematic on the kit's 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos), rppd
and cap_cmim, with junction areas from the kit's pre-layout rule and wire loads estimated with
cparasitic. The levels above are hand-written SPICE.

| block | kind | function |
|---|---|---|
| ck_split | leaf | local clock buffer giving ck and ckb within 3 ps of each other |
| ser_mux2 | leaf | pass-gate 2:1 mux, d1 held in a latch for half a period |
| ser8 | SPICE | seven ser_mux2 (8:4:2:1) with a ck_split each; d0 leaves first, 7 UI plus clock-to-q after the ck250 edge |
| tx_predrv | leaf | tapered inverters with break-before-make pull-up and pull-down drives |
| tx_drv | leaf | unterminated push-pull driver, 40 ohm each way at tt |
| dqs_drv | leaf | the DQ predriver and driver drawn twice, fed in tx_dqs by two replica ser_mux2 of ser8's last stage |
| rx_sampler | leaf | two double-tail latch comparators, one with an NMOS and one with a PMOS input pair, setting one latch, so that any Vref from 0.30 to 0.90 V resolves |
| rx_vref | leaf | 64-segment rppd ladder with a transmission-gate tree, 0.30 to 0.90 V at 1.2 V, 2.7 pF of cap_cmim |
| cml_bias | leaf | replica-biased tail line for every CML stage, so the swing tracks the rppd loads |
| dqs_rx | leaf | CML receiver with rppd dividers from each pad, input common mode near 0.9 V |
| cml_buf | leaf | rppd-loaded CML buffer, 0.2 mA tail, 0.5 to 0.56 V swing a side |
| cml_mux4 | leaf | one-hot 4:1 CML mux with neutralizing pairs |
| cml_fine | leaf | switched cap_cmim on both outputs, 1 and 2 units |
| dline_dec | leaf | 2:4 one-hot decoder, supply-gated in a chain so only muxes on the selected path switch |
| dqs_dline | SPICE | 32 taps and a dummy, 11 muxes in three levels, cml_fine; code[6:2] picks the tap, code[1:0] the fine units |
| cml_d2s | leaf | differential to single-ended converter, gain 7.9, with a trim input |
| dcc | leaf | rppd and cap_cmim averages of clk_e and clk_o into an OTA that drives the trim |
| clk_drv | leaf | complementary CMOS drivers for nine even and nine odd samplers and the spine |
| dqs_path | SPICE | dqs_rx, dqs_dline, cml_d2s, clk_drv, dcc and cml_bias |
| tx_dq, tx_dqs, rx_dq | SPICE | one DQ pin's transmitter, the strobe transmitter, one DQ pin's Vref DAC and samplers |
| chan_4mm | model | three coupled traces, 40 RLGC sections with skin and dielectric branches, 200 fF at each end |

The logic is not built yet. Two rules that the plan missed are part of its description. The delay
search must end a passing run where neighbouring passing codes receive the PRBS shifted by an odd
number of bits, so that a gap narrower than one tap cannot join two eyes. After the last delay
search a marker word sets one common bit slip on all nine pins ahead of dbi_dec, so that user
words arrive unrotated.

## Set-up

The project needs the machine's ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy, and `signoff`, the sign-off command installed on this machine. Only a `signoff run`
that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make lane CORNER=tt` | netlists every leaf and runs the lane bench at one corner (`signoff sim`) |
| `make check` | the test command: netlists, unit tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the project uses and then calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic and symbol each, with the reasons for sizes beside the devices |
| spice/ | hand-written SPICE levels above the leaves: ser8, tx_dq, tx_dqs, rx_dq, dqs_dline, dqs_path |
| channel/ | chan_4mm, the interposer model (three coupled traces, 40-section RLGC ladder with skin and dielectric branches) |
| benches/ | ngspice deck templates, and behavioural stand-ins used only to prove the lane bench |
| spodex/ | Python: the bench script that signoff runs, measurements, channel checks and plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (inputs taken from elsewhere), faults/ |
| doc/ | design review, design failures, datasheet and plots |
| model/, rtl/ | the model and the logic, not built yet |
