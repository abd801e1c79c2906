#!/bin/sh
#------------------------------------------------------------------------------
# wiring.sh  Bench allowance switch from the run's netlist
#------------------------------------------------------------------------------

# An extracted block carries its own wiring, so its run drops the bench's
# allowance. signoff writes the block's netlist to cells.spice in the run's
# folder, headed "* micromixer" for the schematic and "* micromixer,
# extracted by Magic" for a layout. Anything else stops the run, so that no
# figure is printed with the allowance counted twice or not at all.
rm -f wiring.ctl
if grep -qs '^\* micromixer, extracted by ' cells.spice; then
    printf '*ng_script\nalterparam wiring = 0\nlet wiring = 0\n' > wiring.ctl
elif grep -qsx '\* micromixer' cells.spice; then
    printf '*ng_script\nlet wiring = 1\n' > wiring.ctl
else
    printf '*ng_script\necho wiring: no micromixer netlist header in cells.spice\nquit 1\n' > wiring.ctl
    echo "wiring.sh: no micromixer netlist header in $(pwd)/cells.spice" >&2
    exit 1
fi
