# Sequencer through the stock flow on sg13g2_stdcell
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAFCYC_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TAFCYC_ROOT)/flow/sequencer.sdc

# The platform's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.45

# Both Liberty corners in the flow's repairs, as sign-off times them
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
