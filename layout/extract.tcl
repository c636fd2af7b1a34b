# Run from build/extracted, after the layout script has written build/layout.
# Same settings as signoff's extraction (capacitance and coupling, no resistance),
# with parallel devices merged.

path search "../layout"
load drocal_core
select top cell
expand
flatten drocal_core_flat
load drocal_core_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o drocal_core_flat.spice
quit -noprompt
