# LVS EXTRACTION OF THE TOP
# The blocks stay read-only, so the extraction sees exactly the GDS that DRC checks.
set work build/top
file mkdir $work
gds readonly true
gds read build/layout/ccl_lpf3.gds
load ccl_lpf3
select top cell
extract path $work
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p $work -o $work/ccl_lpf3.layout.spice ccl_lpf3
quit -noprompt
