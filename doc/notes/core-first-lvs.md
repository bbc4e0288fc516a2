# First core layout shorted the four filter outputs

The first match of the drawn core reported IP, IN, QP and QN shorted together and no label on IN_P or IN_N.

## Cause

Two faults in layout/core.py acted together. The walk that follows each phase's resistor chain from its tap back to the input did not stop at the input port, so it went on through the other phase's resistors, and every chain held four stages. The rings were then drawn with wrong nodes. In addition the input joins compared rotated coordinates for equality, which failed by rounding, so the join was drawn through a diagonal branch whose boxes covered a whole quadrant on Metal3.

## Fix

The walk stops at the first port after the tap, node points are snapped to 1 nm, and the joins compare with a tolerance. LVS then matched.
