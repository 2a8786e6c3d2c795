Channel wired to copied leaf coordinates
========================================

The channel script held about 25 coordinates copied by hand from the
clamp, preamplifier and latch, so a redrawn leaf left the channel's wires
where the old leaf had its pins. One copy was already wrong: the clamp's
VDD rail ends at x = 20.1 um, not 20.75 um, and the east via stack at
20.2 um reached the rail only with 0.045 um of its Metal2 pad.

Fix: the channel reads each leaf's bounding box and labels from the leaf's
GDS (Magic's findlabel) and places the leaves and its wires from them. The
clamp labels its whole VDD rail, so that the channel finds both ends of
it. A leaf without a label that the channel needs stops the script. The
pins of the kit's D latch and buffer stay typed, because the kit fixes
them.
