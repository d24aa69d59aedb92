# The model's trimmed gain against the transistors', attempt 1: the model searches on its small-signal gain

What was tried: the model's own search (dryad_step/model.py) clearing a bit where its
small-signal top gain, through the detector's law, puts det - rep over the comparator's offset.
Run: the model bench at ss_cold on 2026-12-24 (the first of the runs that set the model's search
against the top's search on transistors).

Result: the model kept a bit that the transistors cleared: code 10 against 9 at ss_cold, a
trimmed gain about 0.5 dB apart (row model_gain: at most 0.3 dB). Cause: at the -30 dBm tone
stage 2 expands by up to 0.25 dB and the detector reads the real output, harmonics included,
0.06 to 0.16 dB above its pure-tone law.
