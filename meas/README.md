# vsine measurements

numpy and the standard library only; tests need pytest (`python3 -m pytest -q tests`).

    vsine_meas/wave.py   read_wave(): ngspice wrdata files as named numpy columns
    vsine_meas/osc.py    cycles, envelope, window, frequency, THD, coil amplitude, t90,
                         supply current, settling; measure_osc() gives every osc figure
    vsine_meas/stb.py    loop_margin(): UGF and phase margin of T = -returned/injected
    vsine_meas/agc.py    agc_margin(): the amplitude loop's gain at injected tones from a
                         transient record (joint least squares of offset, ramp and tones)
    osc_post.py          post script of the osc bench: reads $SIGNOFF_DIR/osc.dat
    stb_post.py          post script of loop-gain benches: FILE:PREFIX pairs
    agc_post.py          post script of the agc_stb bench: --tones, --window, agc.dat

Each script's docstring gives its usage, inputs and the figures it prints; each module's
docstring gives the definitions and the errors of the method.
