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
| 5 | sndr_peak | binding | >= 80 dB | needs lab 6's behavioural loop, which is to read the extracted integrator's figures (labs/5-integrator/extracted.tsv, issue 11) |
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
