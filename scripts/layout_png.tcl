# make layout-png: pictures of the built cells for the documents.

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
foreach cell {lifsha_amp lifsha_sampler lifsha_boot} {
    if {[catch {exec $python scripts/layout_png.py build/gds/$cell.gds doc/${cell}_layout.png 2>@1} message]} {
        puts stderr $message
        exit 1
    }
    puts "layout-png: wrote doc/${cell}_layout.png"
}
