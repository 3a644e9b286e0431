# Figures not yet met

The one list of binding rows that do not hold yet. CI prints it; only these rows may miss
(the grader prints them as `unmet`); no release is cut while it holds a row. A row leaves
this list in the change that makes it pass at every corner.

| lab | row | limit | why not yet |
|-----|-----|-------|-------------|
| 5 | ota_gain | >= 65 dB | needs the folded-cascode OTA (lab 2), not built yet |
| 5 | ota_pm | >= 60 deg | needs the OTA in the integrator's feedback, not built yet |
| 5 | int_settle | <= 150 ns | needs the OTA and the integrating capacitor, not built yet |
| 5 | i_ota | <= 60 uA | needs the OTA and its CMFB, not built yet |
| 5 | thd_th | <= -70 dBc | needs the body-effect-compensated switch (lab 1), not built yet |
| 5 | sndr_peak | >= 80 dB | needs the behavioural loop fed by the extracted OTA (lab 6), not built yet |
