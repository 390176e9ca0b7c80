Wide single-finger devices carried a fraction of their current
==============================================================

Symptom
  Every amplifier output sat at about 70 mV, against the lower cascode limit, whatever the CMFB node did. A sweep of the CMFB node from 0.2 V to 0.45 V moved the outputs by a few millivolts.

Cause
  The OTA tail was drawn as one finger 40 um wide. With the kit's sg13_lv_pmos model one finger of that width carried 3.3 uA where a 10 um finger on the same gate carried 10 uA, so the tail gave less than a tenth of its 40 uA and the input pair starved. A 20 um finger gave 15.6 uA instead of 20 uA. Fingers of 10 um or less scaled correctly (a 40 um device as four fingers gave 40.0 uA). The check was a DC operating point of single devices at tt, 1.2 V, with the gate at the mirror's 0.702 V.

Fix
  Every device wider than 5 um now has ng set so that no finger exceeds 5 um, and mirrored devices share that finger width. After the change the OTA output crosses VCMO with the CMFB node near its reference at tt, ss_cold and ff_hot.
