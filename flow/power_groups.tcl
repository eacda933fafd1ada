# groups of the power split for the clock generator of xschem/clkgen.sch. every element on VDDA
# must be in exactly one group, and a group may name only such elements, so this file follows
# the schematic. a range such as xd1-xd6 names every number between its ends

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
    "input buffer and enable gate" {xckb xenm xens xgate xc}
    "PN and DUMP latches" {xlpn xldump xlprev}
    "delay line and phase gates" {xcd1 xcd2 xp4i xs xi xd1-xd6 xp3 xp1g xp2g xpsg xpeg1 xpeg}
    "dump and hold pulse logic" {xfirst xa0-xa6 xhrg xhsg xpkg xprg xpri}
    "pe driver" xpeb
    "p4 driver" {xp4b xp4}
    "ps driver" xps
    "p1 and p2 drivers" {xp1 xp2}
    "p3 driver" xp3b
    "pr driver" {xprb xpr}
    "pk driver" {xpk1 xpk}
    "hr driver" xhr
    "hs driver" xhs
}
