# Kit table: the only place that names model files, sections, devices and supplies.

namespace eval asaro::kit {
    variable table

    # scale is the suffix that an instance size in um needs on the kit's models;
    # temperature is the range of the specification's corners, which the fit keeps to

    # sky130A at transistor level; the combined library loads fastest
    dict set table sky130 {
        pdk            sky130A
        supply         1.8
        temperature    {-40 125}
        scale          {}
        models         {sky130A/libs.tech/combined/sky130.lib.spice}
        sections       {tt tt ss ss ff ff sf sf fs fs}
        mismatch       {tt tt_mm ss ss_mm ff ff_mm sf sf_mm fs fs_mm}
        xschemrc       sky130A/libs.tech/xschem/xschemrc
        symbols        sky130A/libs.tech/xschem
        magic_tech     sky130A/libs.tech/magic/sky130A.tech
        magicrc        sky130A/libs.tech/magic/sky130A.magicrc
        nmos           {name sky130_fd_pr__nfet_01v8 symbol sky130_fd_pr/nfet_01v8.sym
                        model nfet_01v8 wmin 0.42 lmin 0.15}
        pmos           {name sky130_fd_pr__pfet_01v8 symbol sky130_fd_pr/pfet_01v8.sym
                        model pfet_01v8 wmin 0.42 lmin 0.15}
    }

    # ihp-sg13g2: the models need the kit's .spiceinit beside each deck for their OSDI files
    dict set table sg13g2 {
        pdk            ihp-sg13g2
        supply         1.2
        temperature    {-40 125}
        scale          u
        models         {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
        sections       {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        mismatch       {tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch
                        sf mos_sf_mismatch fs mos_fs_mismatch}
        spiceinit      ihp-sg13g2/libs.tech/ngspice/.spiceinit
        xschemrc       ihp-sg13g2/libs.tech/xschem/xschemrc
        symbols        ihp-sg13g2/libs.tech/xschem
        magic_tech     ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
        magicrc        ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
        nmos           {name sg13_lv_nmos symbol sg13g2_pr/sg13_lv_nmos.sym
                        model sg13_lv_nmos wmin 0.15 wmax 10 lmin 0.13}
        pmos           {name sg13_lv_pmos symbol sg13g2_pr/sg13_lv_pmos.sym
                        model sg13_lv_pmos wmin 0.15 wmax 10 lmin 0.13}
    }
}

proc asaro::kit::names {} {
    variable table
    return [lsort [dict keys $table]]
}

proc asaro::kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Kit entry with every path made absolute and checked on this machine
proc asaro::kit::get {kit} {
    variable table
    if {![dict exists $table $kit]} {
        set known [join [names] ", "]
        error "unknown kit '$kit': the kit table knows $known" {} [list ASARO KIT $kit]
    }
    set entry [dict get $table $kit]
    set root [pdk_root]

    set kitdir [file join $root [dict get $entry pdk]]
    if {![file isdirectory $kitdir]} {
        error "kit '$kit' is not on this machine: missing $kitdir" {} [list ASARO KIT $kit]
    }
    foreach key {models xschemrc symbols magic_tech magicrc spiceinit} {
        if {![dict exists $entry $key]} {
            continue
        }
        set paths {}
        foreach path [dict get $entry $key] {
            set path [file join $root $path]
            if {![file exists $path]} {
                error "kit '$kit' is incomplete: missing $path" {} [list ASARO KIT $kit]
            }
            lappend paths $path
        }
        dict set entry $key [expr {$key eq "models" ? $paths : [lindex $paths 0]}]
    }
    return $entry
}

proc asaro::kit::device {kit polarity} {
    set entry [get $kit]
    if {$polarity ni {nmos pmos}} {
        error "device polarity must be nmos or pmos, not '$polarity'"
    }
    return [dict get $entry $polarity]
}

# Test hook: add or replace an entry
proc asaro::kit::define {kit entry} {
    variable table
    dict set table $kit $entry
}
