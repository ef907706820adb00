# Code density of the calibrated converter: its ends, and a per-code hit floor

Seen: the first `signoff sim signoff/sar10.toml model_sndr --corner typ` (model, typ) failed in
every run: in the mismatch samples "no hits on the lowest code 0: the ramp does not overdrive full
scale", in the nominal run "code 877 has 31 hits, fewer than 32".

Cause: meas/linearity.py took codes 0 and 1023 as the ramp's ends and asked every inner code for
32 hits. The offset calibration subtracts up to -16..15 LSB in the code domain, so a converter with
an offset never reaches a few codes at one end (a range loss, not DNL); and with 40 conversions a
code a code 0.22 LSB narrow gets 31 hits, which is DNL, not a short record.

Fix: for a ramp the ends are the lowest and highest codes reached, and each must collect more hits
than an inner code's mean (the ramp overdrives that end), else the record fails; min_hits bounds
the mean over the inner codes; an inner code with no hits is missing, DNL -1. Reported: code_lo,
code_hi. Tests in tests/test_linearity.py: range loss at both ends, a narrow code in a long record,
a short record, an end not overdriven. The sine method keeps codes 0 and 1023 as its ends.
