# Test inputs

Hand-written files in ngspice's `wrdata` format (`set wr_singlescale`, `set wr_vecnames`):
a header line of names, the scale first, then one row of `%.8e` values per point.

| file | content | expected |
|---|---|---|
| tran_ok.dat | time i3 vcoil iavdd idvdd ven, 5 rows, non-uniform step | read |
| tran_nonnumeric.dat | a letter inside a value on line 4 | refused |
| tran_nonmonotonic.dat | time falls on line 4 | refused |
| tran_repeated_time.dat | time repeated on line 4 | refused |
| tran_ragged.dat | line 3 has one value missing | refused |
| tran_cut_value.dat | the last value cut short (`-2.0000`), line end present | refused |
| tran_truncated.dat | the last value cut short, no final line end | refused |
| tran_nan.dat | a `nan` value | refused |
| tran_short.dat | two data rows | refused (at least 3) |
| tran_header_only.dat, tran_empty.dat | no data | refused |
| tran_no_vecnames.dat | no header (written without wr_vecnames) | refused |
| tran_no_singlescale.dat | time repeated per vector (without wr_singlescale) | refused |
| ac_mismatched.dat | lg_re with lh_im | refused as a loop gain |
| ac_three_columns.dat | a third column after lg_re lg_im | refused as a loop gain |

Decks that the tests run with ngspice in a temporary folder (no kit needed):

| deck | writes | checks |
|---|---|---|
| rc_tran.sp | rc_tran.dat, RC low-pass driven by a 2 MHz sine | column names and values as ngspice writes them |
| rc_ac.sp | lg_split.dat (lg_re lg_im) and lg_complex.dat (the complex vector), T = 10/(1+jf/fp) | both forms read alike; UGF fp*sqrt(99), PM 95.74 deg |
| osc_synth.sp | osc.dat of a 2 MHz oscillation enabled at 1 us | osc_post.py end to end: f 2 MHz, THD 1 %, coil 200 mV, t90 2 us*ln 10, idd 0.805 mA |

Other signals of known answer are made inside the tests themselves.
