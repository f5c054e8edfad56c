# flat extraction of the core with every coupling capacitor, for the finger merge
load core
select top cell
expand
flatten core_flat
load core_flat
select top cell
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o core_flat.spice
