# Common-mode stability with the package, attempt 2: the return paths and coupled coils

What was tried: trial copies of the package bench at tt, code 15, top level, that move one
return path at a time, and common-mode coils. Runs of 2026-12-24 in copies of the tree; the
trial decks were not kept, and the coils' place in the circuit and their coupling are not
recorded beside the figures, so only the figures stand here.

| variant | mu_cc | Sdd21 at 4.5 GHz |
|---|---|---|
| the bench | -0.59 | 23.9 dB |
| input ports on the chip's ground | 1.115 | |
| output ports on the chip's ground | 0.70 | |
| Ls on a ground pin and bondwire of its own | 0.29 | |
| common-mode coils, Q = 10 | 1.077 | 20.4 dB |
| common-mode coils, lossless | 1.001 | |

The only variants that reach 1 either take the input's return off the shared ground (not a
part's package: the source's ground is the board's) or cost 3.5 dB of differential gain,
which the trim search cannot give back: its codes reach 12 at ss_hot and up to 14 over the
corners and seeds (datasheet, trimmed gain), and a code moves the gain by 0.25 to 0.57 dB, so
a slow part has one to two dB of trim left above 20 dB, not 3.5. Not taken.
