# Scratch runs of the LO generator

These files are working tools of the LO generator's sizing and are not part of the design. The configuration
scratch/lofix.toml holds the generator alone, with rows of 30 mismatch samples.

| Bench | Deck | Use |
|---|---|---|
| lo_edges | lo_edges.sp | skew, overlap and dead time at vdd/2 and at the conduction level, from a .dc sweep of one mixer switch |
| lo_skew | lo_skew.sp | the same edges without the sweep, for samples; the post script takes the conduction level from LO_LEVEL |
| lo_sens | lo_sens.sp, from `python3 -m scratch.sensitivity write` | each device's gate stepped by 10 mV, scaled by its threshold sigma |
| lo_sweep | lo_sweep.sp, from `python3 -m scratch.sweep write` | one width swept, with the duty and latch parts of the skew |
| lo_decision | lo_decision.sp | the lo_alignment bisection alone |

```
LO_LEVEL=1.52 signoff sim scratch/lofix.toml lo_skew --corner slow --at temp=85 --at vdd=1.71 --samples 30 -j 2 --out build/scratch/skew_ss
```
