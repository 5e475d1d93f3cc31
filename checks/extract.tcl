# Magic script: extract the cells named in $SLABIAS_CELLS (read from
# $SLABIAS_MAG) into the folder $SLABIAS_EXT, one flat .ext file each
set status [catch {
    foreach name {SLABIAS_CELLS SLABIAS_MAG SLABIAS_EXT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "extract: $name is not set"
        }
    }
    file mkdir $env(SLABIAS_EXT)
    path search [concat [file normalize $env(SLABIAS_MAG)] [path search]]
    foreach cell $env(SLABIAS_CELLS) {
        set mag [file join $env(SLABIAS_MAG) $cell.mag]
        if {![file readable $mag]} {
            error "extract: no layout $mag"
        }
        load $cell -silent
        extract path [file normalize $env(SLABIAS_EXT)]
        extract all
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
quit -noprompt
