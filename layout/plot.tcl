set root [file normalize [file join [file dirname [info script]] ..]]
set gds [file join $root build layout vco_core.gds]
set png [file join $root doc vco_core_layout.png]
set macro [file join $root build layout plot.rb]

if {![file exists $gds]} {
    puts stderr "plot: $gds is missing (make layout)"
    exit 1
}
set layers [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]

# KLayout draws the picture with the kit's layer colours, without a display
set file [open $macro w]
puts $file {view = RBA::LayoutView.new
view.load_layout($gds, 0)
view.load_layer_props($layers)
view.max_hier
view.zoom_fit
view.save_image($png, 640, 1000)}
close $file

file delete -force $png
set ::env(QT_QPA_PLATFORM) offscreen
if {[catch {exec klayout -z -nc -rx -rd gds=$gds -rd layers=$layers -rd png=$png -r $macro 2>@1} message]} {
    puts stderr "plot: klayout failed: $message"
    exit 1
}
if {![file exists $png] || [file size $png] == 0} {
    puts stderr "plot: $png was not written"
    exit 1
}
puts "plot: wrote $png"
