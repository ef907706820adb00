# sar10: the output buffers had their input tied to their output

**Seen.** A copy of the power bench with a stand-in for sar10 (the logic in d_cosim, the same
net names, build/work, not kept) found no vector `xadc.d0` apart from the pin `D0`: the
logic's output and the macro's pin were one node.

**Cause.** spice/sar10.spice named the logic's outputs d0..d9 and eoc and the pins D0..D9 and
EOC, and buffered one onto the other (`XBO0 D0 d0 ... sg13g2_buf_2`). SPICE node names ignore
case, so each buf_2 had its input tied to its output: a loop that holds its level, which the
logic's output had to overdrive at every code change, drawing current through both drivers and
slowing the edge. Every run of sar10 before this (power bench attempts in
sar10-power-convergence.md) carried these eleven loops.

**Fix.** The logic's side of the buffers is named dq0..dq9 and eocq; a comment in
spice/sar10.spice says why. The power bench reads the logic's outputs there.
