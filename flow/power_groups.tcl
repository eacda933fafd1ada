# groups of the power split for the clock generator of xschem/clkgen.sch. every element on VDDA
# must be in exactly one group, and a group may name only such elements, so this file follows
# the schematic. a range such as x3-x14 names every number between its ends

# blocks, by instance of despread
set blocks {
    "core with its shifters" xcore
    "bias" xbias
    "clock generator" xclock
    "slicer" xslicer
    "hold" xhold
}

# p1 and p2 share a line because one of them fires in every chip, as the code steers it, and a
# window of a few chips holds the two in its own proportion, not that of a whole code period
set clkgen_groups {
    "input buffer" {x1 x2}
    "PN and DUMP latches" {x23 x24}
    "delay line and phase gates" {x3-x14 x25-x30}
    "pk and pr delay chain" {x15-x22}
    "dump and hold pulse logic" {x31 x32 x43-x53}
    "pe driver" x33
    "p4 driver" x34
    "ps driver" x35
    "p1 and p2 drivers" {x36 x37}
    "p3 driver" x38
    "pr driver" x39
    "pk driver" {x40-x42}
    "hr driver" x54
    "hs driver" x55
}
