Bleed mismatch too large
========================

With 5 um2 bleed sinks the T and C bleeds differed by 0.38 uA sigma, which
the preamplifier reads as cell current.

Cause: too little gate area for 2% matching at 8 uA.

Fix: 16 um2 sinks (8/2 um), 0.18 uA sigma in a 40-seed run at tt.
