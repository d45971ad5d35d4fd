# Kit table: the only place that names model files, sections, devices and supplies.

namespace eval asaro::kit {
    variable table

    # scale is the suffix that an instance size in um needs on the kit's models;
    # temperature is the range of the specification's corners, which the fit keeps to.
    # A bipolar device is fitted at a fixed VBE in its ideal region; emitter is its
    # drawn emitter (W L in um) and extra its pins after c, b and e, all grounded.
    # The devices of bipolar_scanned are scanned for mismatch terms but not simulated.
    # widths are the finger widths that the layout generator draws and the gm/ID
    # tables hold, and lengths the lengths of those tables.
    # corner_models gives the model lines of one corner of a limits file: .param
    # lines, .include files and .lib sections. {process} stands for the corner's
    # process, and every other {word} for the file word that words gives for the value
    # of the corner's key ("" where the corner has no such key).
    # gmid sets the gm/ID sweeps: the op values of the device (instance, inside the
    # kit's subcircuit) whose sums give its whole gate and drain capacitance, the drain
    # junction alone and its drain current (a leading minus subtracts one), where the
    # junction areas come from (the schematic's formulas or the model's own), and the
    # deck options.
    # With no current terms the drain source's own current is read. SKY130 sums op
    # values instead, because its drain source current is the small difference of
    # large currents through the drain resistance and resolves only about 1e-18 A.
    # BSIM4 puts gmin across each junction and counts its current in the junction's
    # op value, so SKY130 takes gmin and abstol far below the smallest leakage. The
    # PSP sweeps of SG13G2 keep the defaults, because a tighter abstol made the pmos
    # sweeps fail to converge, and with the default the drain source agrees with the
    # model's own drain current to 0.1 percent above 1 pA.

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
        corner_models  {
            params   {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1}
            includes {
                sky130A/libs.tech/combined/continuous/parameters_fet_{process}.spice
                sky130A/libs.tech/combined/continuous/parameters_res_{res}.spice
                sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice
                sky130A/libs.tech/combined/continuous/models_global.spice
                sky130A/libs.tech/combined/continuous/models_fet.spice
                sky130A/libs.tech/combined/continuous/models_bjt.spice
                sky130A/libs.tech/combined/continuous/models_diodes.spice
                sky130A/libs.tech/combined/continuous/models_resistors.spice
                sky130A/libs.tech/combined/continuous/models_capacitors.spice
                sky130A/libs.tech/combined/corners/{process}.spice
                sky130A/libs.tech/combined/corners/{process}/specialized_cells.spice
                sky130A/libs.tech/combined/rescap/res_{rescap_res}__cap_{rescap_cap}.spice
                sky130A/libs.tech/combined/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice
            }
            libs     {}
            words    {
                res        {key res values {high high low low {} nom}}
                cap        {key cap values {high high low low {} nom}}
                rescap_res {key res values {high high low low {} typical}}
                rescap_cap {key cap values {high high low low {} typical}}
            }
        }
        gmid           {gate {cgg cgso cgdo cgbo} drain {cdd cgdo capbd} junction {capbd} current {id igidl -ibd}
                        junctions schematic options {gmin=1e-20 abstol=1e-20}}
        nmos           {name sky130_fd_pr__nfet_01v8 symbol sky130_fd_pr/nfet_01v8.sym
                        model nfet_01v8 wmin 0.42 lmin 0.15 instance msky130_fd_pr__nfet_01v8
                        widths {0.5 1 2 3 5 7.5 10}
                        lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8}}
        pmos           {name sky130_fd_pr__pfet_01v8 symbol sky130_fd_pr/pfet_01v8.sym
                        model pfet_01v8 wmin 0.42 lmin 0.15 instance msky130_fd_pr__pfet_01v8
                        widths {1 2 4 6 8 10.5 12 16}
                        lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8}}
        bipolar_models sky130A/libs.tech/combined/sky130.lib.spice
        bipolar_section tt_mm
        bipolar {
            sky130_fd_pr__npn_05v5_W1p00L1p00 {type npn emitter {1 1} extra 1 vbe 0.55}
            sky130_fd_pr__npn_05v5_W1p00L2p00 {type npn emitter {1 2} extra 1 vbe 0.55}
            sky130_fd_pr__npn_11v0_W1p00L1p00 {type npn emitter {1 1} extra 1 vbe 0.55}
            sky130_fd_pr__pnp_05v5_W0p68L0p68 {type pnp emitter {0.68 0.68} extra 0 vbe 0.55}
            sky130_fd_pr__pnp_05v5_W3p40L3p40 {type pnp emitter {3.4 3.4} extra 0 vbe 0.55}
        }
        bipolar_scanned {}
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
        corner_models  {
            params   {}
            includes {}
            libs     {
                ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
                ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_{res}
                ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_{cap}
            }
            words    {
                res {key res values {wcs wcs bcs bcs {} typ}}
                cap {key cap values {wcs wcs bcs bcs {} typ}}
            }
        }
        gmid           {gate {cgg cgsol cgdol} drain {cdd cgdol cjd} junction {cjd} current {}
                        junctions model options {}}
        nmos           {name sg13_lv_nmos symbol sg13g2_pr/sg13_lv_nmos.sym
                        model sg13_lv_nmos wmin 0.15 wmax 10 lmin 0.13 instance nsg13_lv_nmos
                        widths {0.3 0.5 1 2 3 5 7.5 10}
                        lengths {0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8 10}}
        pmos           {name sg13_lv_pmos symbol sg13g2_pr/sg13_lv_pmos.sym
                        model sg13_lv_pmos wmin 0.15 wmax 10 lmin 0.13 instance nsg13_lv_pmos
                        widths {0.6 1 2 3 5 7.5 10}
                        lengths {0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8 10}}
        bipolar_models ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib
        bipolar_section hbt_typ_mismatch
        bipolar {
            npn13G2 {type npn emitter {0.07 0.9} extra 1 vbe 0.65 nxmax 10}
        }
        bipolar_scanned {npn13G2l npn13G2v pnpMPA}
    }
}

set asaro::kit::root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# The project's folder, which holds lib, build, results and signoff
proc asaro::kit::root {} {
    variable root
    return $root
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
    foreach key {models xschemrc symbols magic_tech magicrc spiceinit bipolar_models} {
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

# Model lines of one corner of a limits file (a dict with name, process and, where
# given, res and cap), with every file and section checked on this machine
proc asaro::kit::corner_models {kit corner} {
    set models [dict get [get $kit] corner_models]
    foreach key {name process} {
        if {![dict exists $corner $key]} {
            error "a corner on $kit needs a $key, not '$corner'"
        }
    }
    set name [dict get $corner name]
    set process [dict get $corner process]
    if {![regexp {^\w+$} $process]} {
        error "corner $name on $kit: '$process' is no process name"
    }

    set map [list "{process}" $process]
    dict for {word rule} [dict get $models words] {
        set key [dict get $rule key]
        set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : ""}]
        set values [dict get $rule values]
        if {![dict exists $values $value]} {
            set known [join [lsearch -all -inline -not -exact [dict keys $values] ""] ", "]
            error "corner $name on $kit: $key '$value' is not one of $known"
        }
        lappend map "{$word}" [dict get $values $value]
    }

    set lines {}
    foreach param [dict get $models params] {
        lappend lines ".param $param"
    }
    foreach path [dict get $models includes] {
        lappend lines ".include [model_file $kit [string map $map $path]]"
    }
    foreach {path section} [dict get $models libs] {
        set path [model_file $kit [string map $map $path]]
        set section [string map $map $section]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -nocase -line "^\\s*\\.lib\\s+[string map {. \\.} $section]\\s*\$" $text]} {
            error "kit '$kit' is incomplete: no section $section in $path" {} [list ASARO KIT $kit]
        }
        lappend lines ".lib $path $section"
    }
    return $lines
}

proc asaro::kit::model_file {kit path} {
    set path [file join [pdk_root] $path]
    if {![file isfile $path]} {
        error "kit '$kit' is incomplete: missing $path" {} [list ASARO KIT $kit]
    }
    return $path
}

# Refuses a temperature that is no number or lies outside the kit's range
proc asaro::kit::check_temperatures {kit temperatures} {
    lassign [dict get [get $kit] temperature] low high
    foreach temperature $temperatures {
        if {![string is double -strict $temperature]} {
            error "temperature must be a number of degrees C, not '$temperature'"
        }
        if {$temperature < $low || $temperature > $high} {
            error "$temperature C is outside the range of the $kit models ($low to $high C)"
        }
    }
}

# A bipolar device that the kit fits, by its name
proc asaro::kit::bipolar {kit name} {
    set devices [dict get [get $kit] bipolar]
    if {![dict exists $devices $name]} {
        set known [join [dict keys $devices] ", "]
        error "$kit fits no bipolar device '$name': it fits $known"
    }
    return [dict get $devices $name]
}

# Test hook: add or replace an entry
proc asaro::kit::define {kit entry} {
    variable table
    dict set table $kit $entry
}
