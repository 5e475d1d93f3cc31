set status [catch {
    if {[tech name] ne "sky130A"} {
        error "Magic runs the tech [tech name], not sky130A, so PDK_ROOT does not name the kit's folder"
    }
    foreach name {SLABIAS_CELLS SLABIAS_MAG} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "cell_views: $name is not set"
        }
    }
    set folders {}
    foreach name {SLABIAS_EXT SLABIAS_GDS} {
        if {[info exists env($name)] && $env($name) ne ""} {
            dict set folders $name [file normalize $env($name)]
            file mkdir [dict get $folders $name]
        }
    }
    if {[dict size $folders] == 0} {
        error "cell_views: neither SLABIAS_EXT nor SLABIAS_GDS is set"
    }

    path search [concat [file normalize $env(SLABIAS_MAG)] [path search]]
    foreach cell $env(SLABIAS_CELLS) {
        set mag [file join $env(SLABIAS_MAG) $cell.mag]
        if {![file isfile $mag] || ![file readable $mag]} {
            error "cell_views: no layout $mag"
        }
        load $cell -silent
        if {[dict exists $folders SLABIAS_EXT]} {
            extract path [dict get $folders SLABIAS_EXT]
            extract all
        }
        if {[dict exists $folders SLABIAS_GDS]} {
            gds write [file join [dict get $folders SLABIAS_GDS] $cell.gds]
        }
    }
} message]
if {$status} {
    puts stderr $::errorInfo
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
