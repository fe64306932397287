# layout

## vsine_core.py: the drawn core

    make gds      # build/gds/vsine_core.gds

The script reads cells/vsine_core.sp, vsine_cccii.sp and vsine_bias.sp, flattens vsine_core to
its MOS devices and places the kit's SG13_dev PCells (nmosHV, pmosHV) in banks of one NMOS and
one PMOS row. Each row sits between substrate ties (or well ties), so every N+ area lies within
20 um of a tie (LU.b). A net runs on one Metal3 track in the bank's channel, reached by a Metal2 (NMOS)
or Metal4 (PMOS) column from each terminal; tracks of the same net in several banks are joined
by a Metal4 spine at the right. Every port is labelled on Metal3 in the top cell.

Placement is fixed by the netlist. Each section (xc1, xc2, xc3) and the gain stage have a bank of
their own, so that their inner nets stay short: a device with an even number of fingers is split
in two halves placed mirror-symmetric about the bank's centre (common centroid), with a dummy
finger at each end of every matched group. The DAC's unit devices are interleaved bit by bit, and
the IB mirror's diode sits in the middle of its copies. C1..C3, the ib4 capacitor, R1 and R_L are
outside the cell (cells/vsine.sp).

The kit's PCell library writes preprocessed modules into the temporary folder and deletes them
afterwards, so two KLayout runs at once can break each other. The Makefile gives each run
build/tmp as TMPDIR.

## render.py: the layout picture

    make picture  # doc/vsine_core_layout.png, 420 pixels wide, the kit's layer colours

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
measured" and leave the exit code alone. Its tests are `tests/test_rules.py`.

The layers are derived as in the kit's own deck. The p substrate is the layout's extent less
NWell, PWell:block and the 1 nm rim of DigiSub; N+ is Activ not under pSD or nSD:block, in that
substrate; a tie is Activ under pSD in that substrate. Only drawing datatypes count. Note that the
script is stricter than the kit's deck in two places. For LU.b the kit flags an N+ shape only when
no part of it comes within 20 um of a tie, so an N+ area running from 9 to 21 um passes the kit
and fails here, as the rule's "any portion" says. For the wide-metal rules the kit's separation
check is shielded by the line's own edges and reported nothing for 0.5 um Metal2 lines 0.23 um
apart over 2 um; here the check is unshielded and finds them. The LU.b distance is Euclidean
(a 256-gon halo) and the largest distance is found to 0.01 um by bisection.

## vsine_core.py: the drawn core

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vsine_core.py

`make gds` runs it and writes build/gds/vsine_core.gds (never committed). The script reads the
MOS devices of vsine_core and its two subcircuits from cells/ (layout/netlist.py) and places the
kit's nmosHV and pmosHV PCells in banks. A bank holds a substrate tie, an NMOS row, a channel with
one Metal3 track for every net, a PMOS row between two well ties, all under one ThickGateOx. Every
terminal reaches its net's track by a vertical wire (Metal2 from NMOS, Metal4 from PMOS), and a
net that spans banks is joined by a Metal4 spine at the right. The sections' devices are placed
role by role as A B C C B A (each device split in two halves where it has an even number of
fingers), the DAC's unit devices are interleaved bit by bit, and every matched group sits between
two dummies whose terminals are all on the rail. Ports are labelled on their Metal3 track.
C1..C3, R1, R_L and the ib4 capacitor stay outside the cell.
