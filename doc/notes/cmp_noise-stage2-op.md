# cmp_noise: stage 1's operating point with stage 2 left free

Seen: `make check`, model_sndr at fast_hot, mismatch samples 4 and 5: the characterisation's
comparator noise came out 6.3 and 6.5 mV rms at every common mode (0.37 mV in samples 1 to 3), and
the model's SNDR 43.2 dB against 59.6 to 59.7 dB. Stage 1's .noise gave 0.7 uV/sqrt(Hz) input
referred from 10 kHz to 10 MHz, and its gain from the input to the drains' difference was 0.00016
at 10 MHz against 0.0154 in sample 3.

Cause: the .noise operating point of stage 1 holds the drains DP, DN at their mid-integration
value through 1 kohm, but left stage 2's nodes XP, XN free. With CLK high at DC the latch is
bistable; in those two samples the operating point settled with XP, XN at 12 and 22 mV (decided),
where the tail shut-off that follows a decision turns stage 1 off. In sample 3 and in every nominal
run so far it settled near 0.93 V, not decided, so benches/cmp_noise.sp showed nothing.

Fix: the transient also reads (XP + XN)/2 at mid-integration, and stage 1's .noise holds XP and XN
there through the same noiseless 1 kohm fixtures that stage 2's analysis already uses. Applied in
model/char_cmp.sp and in benches/cmp_noise.sp. Sample 4 then gave 0.373 mV (fast_hot, 0.5 V);
cmp_noise at fast_hot moved from 0.384 to 0.386 mV at 0.5 V (XP, XN held at 1.44 V, where the
transient has them at mid-integration).
