# Rows not yet met

The one list of rows that do not hold yet, of every lab. CI prints it; only these rows
may miss (the grader prints them as `unmet`); no release is cut while it holds a row. A
row leaves this list in the change that makes it pass at every corner (a stretch row:
in the change that measures it). tests/unit/spec.test holds this list to exactly the rows
that no check measures yet (check `-`). The limits and the analysis behind them: docs/spec.md and
each lab's README.md.

| lab | row | kind | limit | why not yet |
|-----|-----|------|-------|-------------|
| 3 | comp_vos | stretch | <= 20 mV | lab 3's comparator not built yet |
| 3 | tres | lab | <= 4 ns | lab 3's comparator not built yet |
| 3 | kick | lab | <= 0.5 mV | lab 3's comparator not built yet |
| 3 | i_comp | lab | <= 6 uA | lab 3's comparator not built yet |
| 3 | drc | lab | <= 0 count | lab 3's comparator not built yet |
| 3 | lvs | lab | <= 0 count | lab 3's comparator not built yet |
| 4 | gap | lab | >= 5 ns | lab 4's clock generator not built yet |
| 4 | td | lab | >= 1.5 ns | lab 4's clock generator not built yet |
| 4 | trf | lab | <= 1.0 ns | lab 4's clock generator not built yet |
| 4 | thigh | lab | >= 175 ns | lab 4's clock generator not built yet |
| 4 | i_clk | lab | <= 15 uA | lab 4's clock generator not built yet |
| 4 | drc | lab | <= 0 count | lab 4's clock generator not built yet |
| 4 | lvs | lab | <= 0 count | lab 4's clock generator not built yet |
| 5 | ota_gain | binding | >= 65 dB | lab 2's OTA is built and gives 80.9 dB alone (worst: ff, issue 9); lab 5 measures it in the whole integrator (issue 11) |
| 5 | ota_pm | binding | >= 60 deg | lab 2's OTA gives 82.0 deg in the phi2 network with ideal wiring (worst: ff, issue 9); lab 5 measures it with the switches in the whole integrator (issue 11) |
| 5 | int_settle | binding | <= 150 ns | needs the OTA and the integrating capacitor (issue 11) |
| 5 | i_ota | binding | <= 80 uA | lab 2's OTA with its CMFB draws 73.8 uA alone (worst: ffh, issue 9); lab 5 measures it in the whole integrator (issue 11) |
| 5 | thd_th | binding | <= -70 dBc | lab 1's compensated switch is built and meets it alone (-138.3 dBc worst, issue 8); lab 5 measures it again in its whole integrator (issue 11) |
| 5 | sndr_peak | binding | >= 80 dB | needs the behavioural loop fed by the extracted OTA (lab 6) |
| 5 | area | stretch | <= 28000 um2 | the whole integrator is not laid out yet (issue 11) |
| 6 | sqnr_peak | lab | >= 110 dB | lab 6's modulator and behavioural loop not built yet |
| 6 | sndr_m6 | lab | >= 82 dB | lab 6's modulator and behavioural loop not built yet |
| 6 | tl_bal1 | lab | <= 5 mV | lab 6's modulator and behavioural loop not built yet |
| 6 | tl_bal2 | lab | <= 5 mV | lab 6's modulator and behavioural loop not built yet |
| 6 | dr | stretch | >= 89 dB | lab 6's modulator and behavioural loop not built yet |
| 7 | leak | stretch | <= 70 nW | lab 7's register file not built yet |
| 7 | leak_rt | lab | <= 1.0 nW | lab 7's register file not built yet |
| 7 | t_read | stretch | <= 5 ns | lab 7's register file not built yet |
| 7 | t_write | lab | <= 1.5 ns | lab 7's register file not built yet |
| 7 | wmargin | lab | >= 1.1 V | lab 7's register file not built yet |
| 7 | pattern | lab | <= 0 count | lab 7's register file not built yet |
| 7 | drc | lab | <= 0 count | lab 7's register file not built yet |
| 7 | lvs | lab | <= 0 count | lab 7's register file not built yet |
