"""vsine measurements: readers and figures for the oscillator and loop-gain benches.

Modules:
    wave  -- reader for ngspice `wrdata` files (wr_singlescale, wr_vecnames)
    osc   -- cycles, envelope, frequency, THD, coil amplitude, start-up time, supply current
    stb   -- unity-gain frequency and phase margin of a loop gain T = -returned/injected

Every function raises MeasError when its input cannot give a figure; none returns a
placeholder value.
"""

from .wave import MeasError, Wave, read_wave

__all__ = ["MeasError", "Wave", "read_wave"]
