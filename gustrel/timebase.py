"""One time origin for the lane deck and the model: far-end bit 0 starts at TX_START."""

UI = 312.5e-12
CLOCK_PERIOD = 4 * UI
TX_START = 0.6e-9         # far end idles at 0 V differential until here
CLOCK_START = 0.3e-9      # the I clock source starts its first rising edge here
CLOCK_EDGE = 60e-12

# The model counts receiver time from the start of far-end bit 0 and places ph0's rising
# edge at phase(code) after the I clock source's mid-rail time, so it needs the lane
# deck's clock reference on the same origin. It is 270 ps before bit 0, which is 42.5 ps
# late modulo one UI, and a model that left it out sampled that much early.
CLOCK_ORIGIN = CLOCK_START + CLOCK_EDGE / 2 - TX_START
