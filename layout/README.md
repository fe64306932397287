# layout

## rules.py: the kit's latch-up and wide-metal rules, measured by the project

    python3 layout/rules.py build/gds/vsine_core.gds --top vsine_core

You need a Python with the klayout module (klayout 0.30.12). The script reads the GDS, flattens
the top cell (give it with `--top`; without it the file must have exactly one top cell), and
measures:

- **LU.b**: every part of N+ Activ in the p substrate lies within 20 um (Euclidean) of a substrate
  tie (Activ with pSD, outside NWell). You also get the largest N+ to tie distance it found.
- **Wide-metal spacing**: 0.22 um on Metal1 beside lines wider than 0.3 um (M1.e), 0.24 um on
  Metal2 to Metal5 beside lines wider than 0.39 um (Mn.e), both over a parallel run above 1 um;
  0.6 um where width and run both pass 10 um (M1.f, Mn.f); 5 um on TopMetal2 beside lines wider
  than 5 um over a run above 50 um (TM2.bR).

It prints one line per rule (its limit and the number of violations), the places of the first
five violations in um, and a closing `RESULT: PASS` or `RESULT: FAIL`. The exit code tells you:

| exit | meaning |
|---|---|
| 0 | every rule measured, none violated |
| 1 | violations |
| 2 | cannot run: the GDS is missing, unreadable or garbled, the top cell is missing (or there are several and you gave no `--top`), the layout is empty, or Activ or Metal1 is absent |

A wholly absent Metal2 to Metal5 or TopMetal2 has no line to check: its rules show as "not
measured" and leave the exit code alone. The module docstring says how each layer is derived and
where the script is stricter than the kit's own deck. Its tests are `tests/test_rules.py`.
