# Magic extraction of one cell to SPICE; filled in by silt_array.extract.magic
# (placeholders @GDS@, @CELL@, @OUT@, @CTHRESH@). Runs in its own directory, where the .ext files land.
# Every label becomes a port so the extracted subckt has pins.
gds read @GDS@
load @CELL@
select top cell
port makeall
# the nominal extraction corner, paired with the kit's nominal cap/res sections (configs/<name>.yaml corner_pairs)
extract style ngspice()
extract all
ext2spice lvs
if {@CTHRESH@ ne "off"} {
    ext2spice cthresh @CTHRESH@
}
ext2spice -o @OUT@
quit -noprompt
