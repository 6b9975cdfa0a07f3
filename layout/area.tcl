# Sizes of the drawn blocks and of the whole IP, from the top's GDS, as rows of the datasheet's area table
gds readonly true
gds read build/layout/ccl_lpf3.gds
set blocks {ccl3_core bias_gen tm_seq test_mux ccl_lpf3}
set cells [cellname list allcells]
foreach cell $blocks {
    if {[lsearch -exact $cells $cell] < 0} { error "area: build/layout/ccl_lpf3.gds holds no cell $cell" }
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "| %s | %.1f x %.1f um | %.4f mm2 |" $cell $width $height [expr {$width * $height * 1e-6}]]
}
quit -noprompt
