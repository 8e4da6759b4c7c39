======================
jujumerge design notes
======================

Each design failure met on the way is kept here with its cause and fix.

1. Behavioural stand-ins
========================

1.1 Divider model off by whole cycles
-------------------------------------
The first behavioural divider put one counter a cycle early and added a
glitch after every merged edge. The d_cosim bridge adds 1 ns to every
output unless its delay is set, and the adc bridges default to 1 ns as well,
so each gate opened a nanosecond late while its tap was high. All bridge
delays are now set to 1 ps.

1.2 Two Icarus models in one run
--------------------------------
With the detector and the divider both in Icarus, ngspice stopped at
"This VVP simulation has already run and can not be reused". Only one VVP
simulation can be loaded in one ngspice process, so the behavioural
detector is built of XSPICE gates.

1.3 Bus nets in XSPICE instances
--------------------------------
XSPICE reads a bracket in a node name as a vector, so n[4] in an a-device
line is refused. The behavioural divider reads each bus bit through a 1 Ohm
resistor onto a local net.
