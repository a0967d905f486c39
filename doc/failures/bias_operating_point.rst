Operating point of the bias
===========================

The loop starts from the operating point of the bias, pump and window comparator at the chosen band and
control voltage. That operating point failed dynamic and true gmin stepping and source stepping, and
ngspice went on to its transient fallback without the testbench noticing. With CP_EN low, the pump's
nodes between its switches had no DC path, and the solver found no handle on them. A 1 TΩ shunt on
every node helped at most points, but a code sweep still fell through at some.

The operating-point run now enables the pump with both currents steered to its dump node, so every node
has a DC path, and it converges by gmin stepping over the codes, control voltages and ring voltages
that the benches use, at all three corners. The testbenches fail on an operating point whose source
stepping fails, and on any failed stepping or singular matrix in a transient run.
