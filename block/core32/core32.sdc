# No clock. The bits resolve on their own, and the row cells have no timing arcs.

set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
