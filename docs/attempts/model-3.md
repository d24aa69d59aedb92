# The model's trimmed gain against the transistors', attempt 3: the re-centred threshold

What was tried: the same model with the threshold re-centred, vref 0.650 V (circuit of commit
cdcfdc5, `--out build/x/model-C`), and again at vref 0.640 V (a copy of the tree,
`--out build/m640-C`).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| codes at 0.650 V, transistors / model | 7 / 7 | 11 / 10 | 12 / 11 | 4 / 4 | 4 / 4 |
| model_gain_diff_db at 0.650 V | 0.002 | 0.484 | 0.374 | 0.003 | 0.002 |
| model_gain_diff_db at 0.640 V | 0.002 | 0.002 | 0.374 | 0.003 | 0.002 |

At 0.650 V the transistors' last decision at ss_cold came at det - rep = -0.14 mV and one at
ss_hot at +0.99 mV; the model's det - rep at the strobes is 0.7 to 2.0 mV from the
transistors'. A model within 0.3 dB of the transistors' trimmed gain has to place det - rep
within a fraction of a millivolt near a decision: its detector part would need stage 1's
harmonics too, or the detector deck run at each trial code.
