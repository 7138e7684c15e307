# Tap0 dummies defined as extra subcircuits were missing from the converted netlist

Cause: the first tap0 dummies were written as two small subcircuits beside ptap_edge and ptap_conv in their files and instantiated only from ptap_line. The cell netlist that signoff builds for a bench holds only the subcircuits that a listed cell reaches, so every deck that includes ptap_line would have stopped on an unknown subcircuit.

Fix: the dummy on tap0 is now an ordinary ptap_edge instance (Xedge0) with its starving gate and band switches on vss, which puts the same input gates on tap0 as detector 10 puts on tap10.
