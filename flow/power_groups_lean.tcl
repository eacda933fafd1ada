# groups of the power split for the lean clock generator, the same rules as the groups of the
# present one, with lines that match them where the circuits allow

set blocks {
    "core with its shifters" xcore
    "bias" xbias
    "clock generator" xclock
    "slicer" xslicer
    "hold" xhold
}

set clkgen_groups {
    "input buffer and enable gate" {xckb xenm xens xgate xc}
    "PN and DUMP latches" {xlpn xldump xlprev}
    "delay line and phase gates" {xcd1 xcd2 xs xi xd1-xd6 xp3 xp1g xp2g xpsg xpeg1 xpeg}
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
