# The kit's antenna rules (sky130A.tech, Magic's antennacheck) on one drawn cell: the sign-off's
# DRC leaves antennas out. Run by `make antenna` in build/antenna/CELL with CELL and GDS set;
# prints antenna_violations = N (Magic's feedback entries after the check).
crashbackups stop
drc off
snap internal
gds read $env(GDS)
load $env(CELL)
select top cell
expand
extract do local
extract no all
extract all
antennacheck
puts "antenna_violations = [feedback count]"
quit -noprompt
