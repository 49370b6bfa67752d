# Round wiring figures for the logic_loads tests, pF per um
set_layer_rc -layer Metal1 -resistance 8.0E-03 -capacitance 1e-10
set_layer_rc -layer Metal2 -resistance 2.0E-03 -capacitance 2.0E-04
set_layer_rc -layer Metal3 -resistance 1.0E-03 -capacitance 3.0E-04
set_wire_rc -signal -resistance 2.0E-03 -capacitance 2.5E-04
set_wire_rc -clock -resistance 2.0E-03 -capacitance 1.5E-04
set_layer_rc -via Via1 -resistance 2.0E-3
