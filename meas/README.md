# vsine measurements

numpy and the standard library only (doc/plots.py adds matplotlib); tests need pytest (`python3 -m pytest -q tests`).

    vsine_meas/wave.py   read_wave(): ngspice wrdata files as named numpy columns
    vsine_meas/osc.py    cycles, envelope, window, frequency, THD, coil amplitude, t90,
                         supply current, settling; measure_osc() gives every osc figure
    vsine_meas/stb.py    loop_margin(): UGF and phase margin of T = -returned/injected
    vsine_meas/agc.py    agc_margin(): the amplitude loop's gain at injected tones from a
                         transient record (smoothed, then a joint least-squares fit of offset,
                         ramp and every multiple of the window's fundamental), the margin read
                         on cubics in log f through four neighbouring tones
    vsine_meas/sequence.py  the sequence bench's record split at its events, each segment
                         measured by measure_osc()
    vsine_meas/model.py  the model's parameter fits (X law, inner and gain-stage lags) and the
                         frequency of a record
    vsine_meas/post.py   the post scripts' input file and temperature
    osc_post.py          post script of the osc bench: reads $SIGNOFF_DIR/osc.dat
    stb_post.py          post script of loop-gain benches: FILE:PREFIX pairs
    agc_post.py          post script of the agc_stb bench: --tones, --window, agc.dat
    sequence_post.py     post script of the sequence bench: reads $SIGNOFF_DIR/seq.dat
    model_bench.py       the model's command benches (model, model_range): block decks of
                         benches/model/, the shortened transistor runs, the model's runs

Each script's docstring gives its usage, inputs and the figures it prints; each module's
docstring gives the definitions and the errors of the method.
