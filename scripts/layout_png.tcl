# make layout-png: a picture of the built core for the documents.

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python scripts/layout_png.py build/gds/lifsha_amp.gds doc/lifsha_amp_layout.png 2>@1} message]} {
    puts stderr $message
    exit 1
}
puts "layout-png: wrote doc/lifsha_amp_layout.png"
