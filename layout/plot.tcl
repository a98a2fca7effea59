set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/layout/integrator1.gds
set png $root/doc/integrator1_layout.png

# Magic's PNM plot draws no metal without a display, so KLayout renders the
# picture from the GDS through the Python module that comes with the tools.
set layers {
    64/20 #c8c8c8  65/20 #2e8b57  66/20 #d62728  68/20 #1f77b4
    69/20 #9467bd  70/20 #17becf  71/20 #ff7f0e  72/20 #8c564b  89/44 #e377c2
}
set program [string map [list @GDS@ $gds @PNG@ $png @LAYERS@ [join $layers]] {
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout("@GDS@", False)
view.clear_layers()
spec = "@LAYERS@".split()
for source, colour in zip(spec[0::2], spec[1::2]):
    layer = lay.LayerProperties()
    layer.source = source
    layer.fill_color = layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 1
    layer.transparent = True
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image("@PNG@", 720, 420)
}]

if {[catch {
    if {![file exists $gds]} {error "$gds is missing: run make layout first"}
    file mkdir [file dirname $png]
    exec $env(PYTHON_EXE) - << $program
    puts "wrote $png ([file size $png] bytes)"
} message]} {
    puts stderr "plot: $message"
    exit 1
}
