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

@RESULTS@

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
