# Reads a measurement script's input file whole. The script that sources this
# defines its own proc fail, which names the script in the message and exits 1.

proc read_text {path} {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}
