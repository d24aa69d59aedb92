# The model's trimmed gain against the transistors', attempt 2: large-signal parts in the model's search

What was tried: the model's search adds a gain part from its stage sweeps at the tone and a
detector part from a deck that drives stage 2's output network and peak_det with the tone
(model_det_tone), vref 0.608 V.
Runs: the model bench at five corners, 19:39 to 20:06 on 2026-12-24.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| codes, transistors / model | 6 / 5 | 9 / 9 | 9 / 9 | 3 / 3 | 3 / 3 |
| model_gain_diff_db (row: at most 0.3) | 0.476 | 0.002 | 0.001 | 0.003 | 0.002 |

det - rep at the strobes, model against transistors: 0.8 to 1.8 mV apart. At tt the detected
level at code 6 sat about 0.3 mV from the decision.
