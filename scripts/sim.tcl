# Main job: the func and sfdr benches at typical, with their figures.

set config signoff/lifsha.toml
set status 0

foreach bench {func sfdr} {
    puts "== $bench at tt"
    if {[catch {exec signoff sim $config $bench --corner tt 2>@1} output]} {
        puts $output
        puts stderr "sim: signoff sim $bench failed"
        set status 1
        continue
    }
    puts $output
}
exit $status
