# Operating point lost at the slow corner after the routed sequencer landed

## Symptom

Once `make logic` took tm_seq from the routed flow (19 cells with clock buffers, hold delays and port
buffers, in place of 6 synthesised cells), the whole-circuit decks at the slow corner and 0 C stopped
before their first point. `signoff run signoff/lpf3.toml` on commit d4f71fc lost hd3 and noise at slow,
func at slow and 0 C, and the response of the trim bench at slow, 0 C and 3.0 V. Each log shows dynamic
gmin stepping, true gmin stepping, source stepping and the transient operating point failing in turn,
with every node voltage NaN at the end. The same hd3 deck with the 6-cell netlist converges after
dynamic gmin stepping, and tm_seq alone converges at the same corner, so the cells themselves are not at
fault.

## Cause

ngspice first tries a plain Newton solve of the whole circuit from zero. With the larger sequencer that
first solve diverges at ss, 0 C, 1.08 V, and the steps that follow start from its NaN state, so none of
them can recover.

## Attempts

Each on the operating point of the failing hd3 deck at slow, run alone:

| option added to the deck | result |
|---|---|
| gminsteps = 20 | fails as before |
| klu | converges |
| noopiter | converges |
| noopiter, srcsteps = 20 | converges |

## Fix

`noopiter` is added to the options of signoff/lpf3.toml, so that every deck starts its operating point
with gmin stepping from zero and never from a failed plain solve. It changes where the solver starts,
not the circuit or its tolerances, and the operating point it finds is the same (v(out) = 1.002491 V in
the hd3 deck with either netlist).
