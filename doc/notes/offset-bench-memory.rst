Offset bench remembered its priming read
========================================

With the cells always on, the clamp still settled with a tail of about
2 ns at tt after the priming read, which biased the measured decision.

Cause: the lines were never idle between reads, unlike in the macro.

Fix: the bench cells sit behind access devices on a word line, so every
read starts from idle lines as in the path. Primes at +4 uA and -4 uA now
give the same offset within 0.005 uA (schematic).

The bench was shortened later to cut its run time, and with 4 ns between
the reads the two primes gave offsets 0.078 uA apart at tt. With 6 ns they
agree within the 10 nA that an 11-step search resolves, so the measured
read starts 10 ns after the priming read (schematic latch and preamplifier
extracted, trial runs of the offset deck at tt).
