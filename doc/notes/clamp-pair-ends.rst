Clamp input pair without end dummies
====================================

The clamp's OTA pair was drawn ABBAABBA in one diffusion with no dummies.
XM1, whose gate is VREF, held both ends of the row and their stress alone,
and its drain took three strips (2.12 um2) against two strips of XM2
(1.52 um2). The pair's diffusion stood 0.35 um from the well edge.

Cause: with the drains on alternate strips of an ABBA row, both row ends
are drain strips of the same device.

Fix: the row is drawn AABBBBAA with the tail on every odd strip, so both
ends are tail strips and each drain is two inner strips of 1.52 um2. A
dummy at each end shares the end tail strip and has its gate and both
strips on TAIL, so it stays off. The well reaches 1 um below the row. The
schematic lists both dummies, and LVS matches. The clamp is 0.73 um wider
(27.9 um).

The loop bench on the extracted clamp at ff_hot gave 57.9 deg of phase
margin on commit 3cba163 with the floorplan wires of commit 7d57aec,
against 58.2 deg on commit 7d57aec. The larger drain track of XM2, drawn as long as that of XM1, and the
dummies' junctions on TAIL take the difference.
