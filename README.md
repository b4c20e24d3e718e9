# STORC: 10-bit, 500 kS/s self-calibrated cyclic ADC on SKY130

STORC is analog IP at transistor level on the open SKY130 kit (1.8 V devices): the I channel of a
narrowband low-IF receiver's baseband, a 10-bit, 500 kS/s cyclic ADC that calibrates the weight of
each of its decisions with its own back end. One residue stage of radix 1.93 is reused every clock
of 8 MHz; two sets of MIM capacitors take turns, one amplifying while the other samples its output.
The calibration measures each decision's two residue constants by zero injection and forced
decisions, as in A. N. Karanicolas, "Digital Self-Calibration Techniques for High-Accuracy,
High-Speed Analog-to-Digital Converters", PhD thesis, MIT, 1994, chapters 4 and 6.

```
 VINP/VINN ──►┌──────────── storc_stage ───────────────────────────┐
 VREFP/VREFN ►│ storc_capset A ◄─┐   ┌──────────┐  OUTP/OUTN       │──► storc_cmp ──► D
 VCM ────────►│ storc_capset B ◄─┴──►│ storc_ota│──────┬─► capsets  │    StrongARM   │
              │  (storc_tg LVT       │+storc_cmfb      └─► storc_cmp│    + SR latch  ▼
              │   switches)          └──────────┘  hold switches   │        DAC latches (storc_drv)
              └───────────────────────────────────────────────────┘
 CLK 8 MHz ──► storc_clkgen ──► PH1 PH2 PH2E CMPCK ──► storc_drv (role latches, switch drivers)
 storc_bias (constant-gm, start-up) ──► OTA current, CMFB's VCMB
 RST_N CAL AVG[2:0] ──► storc_logic (SystemVerilog: storc_seq, storc_cal, storc_recon)
                         ──► set roles, OTA hold, force ──► storc_drv;  DOUT[9:0] DRDY CAL_BUSY
```

## Results

Each figure names the run that made it and whether it comes from the schematic, the whole
converter on transistors, or the model. No block is drawn yet: nothing here is extracted.

| figure | limit | result | run | view |
|---|---|---|---|---|
| adc.err_lsb: largest \|code - endpoint line\| of the DC inputs after self-calibration (row main_typ) | <= 2 LSB | 0.44 LSB (codes 51, 510, 514, 755, 763, 973 for -0.55, -0.002, +0.002, +0.29, +0.30, +0.55 V; +0.65 V reads 1023, then +0.10 V reads 596) | CI (signoff run), adc bench at tt | transistors |
| the same at every corner (row main_all) | <= 2 LSB | 0.44 tt, 0.83 ss_cold, 1.07 ss_hot, 0.88 ff_hot LSB | CI (signoff run) | transistors |
| adc.power_mw, VDD over five whole conversions (row power) | <= 2.5 mW | 1.56 mW (1.04 ss_cold, 1.47 ss_hot, 2.27 ff_hot) | CI (signoff run), tt | transistors |
| calibrated weights W(k)/W(k+1), k = 1..8 | near G = 1.93 | 1.926 to 1.948 at tt (W1 = 22274, W8 = 224, in 1/16 of the last decision); 1.913 to 1.930 at ss_hot | CI (signoff run), tt | transistors |
| ota.gain_db, lowest over +-0.3 V a side (row ota_gain) | >= 66 dB | 71.8 tt, 71.7 ss_cold, 66.9 ss_hot, 68.5 ff_hot dB | CI (signoff run) | schematic |
| loop.pm_deg, worse of hold and amplify (row loop_dm) | >= 60 deg | 73.0 tt, 71.8 ss_cold, 74.9 ss_hot, 73.5 ff_hot deg (hold the worse) | CI (signoff run) | schematic |
| loop.cm_pm_deg, worst of hold, amplify and held (rows loop_cm, loop_cm_held) | >= 45 deg | 76.7 tt, 75.6 ss_cold, 75.6 ss_hot, 78.0 ff_hot deg (held state the worst); output CM within 14.3 mV of VCM | CI (signoff run) | schematic |
| cmp.offset_mv, sigma of 30 fixed-seed samples (row cmp_offset) | <= 5 mV | 2.86 mV | CI (signoff run), tt | schematic |
| noise.vn_uv, estimate from .noise (row noise) | <= 150 uV | 125.6 tt, 110.6 ss_cold, 132.9 ss_hot, 147.2 ff_hot uV | CI (signoff run) | schematic |
| settle.err_mv at 55 ns, worst of six steps (row settle; extracted run waits for the layout) | <= 0.59 mV | 0.141 mV at ss_cold, the worst of four corners | CI (signoff run) | schematic |
| bias.start_us from a 0 V supply ramp (row startup) | <= 5 us | 0 us at every corner (the bias settles before the supply reaches 90 %) | CI (signoff run) | schematic |
| tg: Ron over 0.6-1.2 V (printed) | <= 400 ohm (plan) | 198 tt, 365 ss_cold, 282 ss_hot, 144 ff_hot ohm | signoff sim tg at each corner | schematic |
| clk: edge order at the switches, tt / ss_cold / ff_hot (printed) | PH2E >= 57 ns after PH2 rises; CMPCK >= 0.5 ns after PH2E; PH2 >= 3 ns after CMPCK; 1-2 ns to PH1 | 59.9 / 58.2 / 60.5 ns; 1.20 / 2.03 / 0.90 ns; 5.02 / 7.18 / 3.76 ns; 1.85 / 2.95 / 1.34 ns | signoff sim clk at three corners | schematic |
| drv: stray switch pulses, overlaps of exclusive switches (printed) | none | 0 pulses, 0 ns overlap at ss_cold, tt, ff_hot; least non-overlap 1.25 ns (ff_hot) | signoff sim drv at three corners | schematic |
| model rows: DNL, SNDR, residue box, SFDR, INL, model agreement | | not built | | model |

Not built yet (listed in signoff/pending with their reasons): the real-number model and its rows
(DNL, SNDR, residue box, SFDR, INL, model agreement), the controller's self-checking bench and its
OpenROAD flow, the layout of storc_stage with its extracted settling, and the planted faults in the
layout and the logic.

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog), the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and pytest
(`python3 -m pip install -r requirements.txt`), and `signoff`, the project's sign-off command
(`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending).

    make adc     # the main job: the whole converter at typical (power-up, calibration, then the codes of the DC inputs)
    make test    # everything from source, the script tests, then signoff run signoff/storc.toml

`.ci/run` installs what these use and runs `make test`.

Wall times on this 8-core machine, from the whole CI run on a clean clone (`bash .ci/run`, empty
HOME): 48.6 minutes in all (2,917 s), of which the converter bench took 44.0 minutes at tt, 47.7 at
ss_cold, 43.4 at ss_hot and 44.6 at ff_hot, the four running at once beside the settle bench (about 20
minutes a corner). CI aims at 30 minutes; the converter's transient (60.4 us of about 1,200 kit MOS
devices with the logic in d_cosim) sets the time. The verdict of that run was SIGNOFF FAIL for one
reason only: a pending row (main_all) under which nothing failed any more. The row was taken out, and a
second whole CI run on a clean clone ended SIGNOFF OPEN, exit 0, in 47.4 minutes (2,843 s).

## Layout of the tree

| folder | what |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (storc_capset, storc_drv, storc_clkgen are written by scripts/gen_schematics.py from its tables) |
| spice/ | the levels above: storc_stage.spice (the residue stage), storc_adc.spice (the converter's analog part) |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file; storc_logic_top.v is the d_cosim wrapper |
| benches/ | plain ngspice decks, run through signoff/storc.toml |
| scripts/ | measurements (Python), the schematic generator |
| tests/ | pytest tests of the scripts and the logic; tests/faults/ planted faults; tests/cases/ inputs written here |
| signoff/ | storc.toml (benches, cells, faults), the locked storc.limits.toml, pending |
| doc/ | review table (review.md), design notes, change record, design_review.rst (cases of the second review of the plan) |
