# julbar_core layout: netgen match of the placed core

## What failed

The first netgen run of the extracted core against the core netlist and the three block schematics
did not match. The poly resistors fell into different device classes on the two sides, and
julbar_loop held four nfet classes and one pfet class more in the layout than in the schematic.

## Cause

- Magic names a res_high_po of a kit width by that width (sky130_fd_pr__res_high_po_0p69), while
  the schematics use sky130_fd_pr__res_high_po with W.
- The dummies of the tail arrays have their drain and source on one net but their bulk on VSS, so
  netgen does not drop them as shorted devices. In a hierarchical extraction their two diffusions
  are not even one net inside the generator cell, because they join only in the loop's wiring.

## Fix

The core script extracts a flat copy of the core, the build drops every transistor whose drain is
its source, and the reference names the kit-width resistors as Magic does. Both sides then hold 80
devices and 42 nets and match uniquely. A short planted between the IB_BASE and ITUNE lines of a
scratch copy of the script made the same check fail on its pins.
