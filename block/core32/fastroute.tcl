# Signals are routed from met2 up. Left with met1, the global router takes it
# for one output of a bit and met3 for the other. Pins still reach met1.
set_global_routing_layer_adjustment met2-met5 0.2
set_routing_layers -clock met3-met5
set_routing_layers -signal met2-met5
