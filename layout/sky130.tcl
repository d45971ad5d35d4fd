# SKY130 layers, rules and pitches used to draw the comparator, in um.

namespace eval asaro::layout {
    variable kits

    # Magic technology and layer names
    dict set kits sky130 technology sky130A
    dict set kits sky130 layers [dict create \
        nwell nwell \
        poly poly polycontact pc \
        li locali mcon mcon m1 metal1 via1 via1 m2 metal2 via2 via2 m3 metal3 \
        pmos {diff pdiff contact pdc tap nsd tapcontact nsc} \
        nmos {diff ndiff contact ndc tap psd tapcontact psc}]

    dict set kits sky130 rules [dict create \
        grid          0.005 \
        implant       0.125 \
        strip         0.34 \
        contact       0.17 \
        contact_end   0.06 \
        mcon          0.17 \
        strip_li      0.17 \
        strap         0.26 \
        strap_length  0 \
        endcap        0.13 \
        poly_diff     0.075 \
        head_gap      0.17 \
        head_contact  0.25 \
        head_depth    0.50 \
        bus_inner     0.22 \
        bus_outer     0.45 \
        pad_half      0.165 \
        pad_rim       0 \
        wide_gate     0.33 \
        narrow_bar    0.27 \
        via1          0.26 \
        via2          0.28 \
        m1_end        0.06 \
        li_over       0.02 \
        pad_long      0.16 \
        pad_short     0.13 \
        landing       0.2 \
        track_pad     0.2 \
        link          0.25 \
        stack_clear   0.1 \
        m2_end        0.2 \
        track         0.5 \
        pair_track    1.0 \
        track_gap     0.3 \
        track_edge    0.12 \
        m3_width      0.4 \
        m3_pitch      0.9 \
        island_gap    0.4 \
        tap_width     0.41 \
        tap_contact   0.12 \
        tap_li        0.12 \
        tap_via       0.12 \
        well_tap      0.18 \
        well_diff     0.18 \
        ptap_well     0.15 \
        ring_diff     0.30 \
        ring_bar      0.20 \
        row_gap       1.25 \
        dummy_width   0.84 \
        rail_gap      0.5 \
        channel_gap   0.4 \
        collector     0.5 \
        side_gap      0.5 \
        left_margin   0.4]
}
