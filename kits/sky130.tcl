# SKY130 5 V devices at a 3.3 V supply, read from $PDK_ROOT/sky130A
# Finger and L ranges come from the model bins, the passives' ranges from the kit's Magic generators.
# Matching names the parameters that give one device's VT sigma at 1 um2, in V.
dict create \
    name sky130 \
    pdk sky130A \
    models libs.tech/combined \
    init libs.tech/combined/spinit \
    style combined \
    unit {} \
    vdd 3.3 \
    grid 0.005 \
    devices {
        pfet  {kind mos type pmos name sky130_fd_pr__pfet_g5v0d10v5 pins {d g s b}
               fingers nf probe m.%s.msky130_fd_pr__pfet_g5v0d10v5 current id
               finger_min 0.42 finger_max 1010 l_min 0.5 l_max 20.2
               width_bins {0.42 0.55 0.75 1 3 5 7 15 20 1010}}
        nfet  {kind mos type nmos name sky130_fd_pr__nfet_g5v0d10v5 pins {d g s b}
               fingers nf probe m.%s.msky130_fd_pr__nfet_g5v0d10v5 current id
               finger_min 0.42 finger_max 1010 l_min 0.5 l_max 20.2
               width_bins {0.42 0.55 0.75 1 3 5 7 15 20 1010}}
        mim   {kind cap name sky130_fd_pr__cap_mim_m3_1 pins {c0 c1}
               w_min 2 w_max 30 l_min 2 l_max 30}
        xhigh {kind res name sky130_fd_pr__res_xhigh_po pins {r0 r1 sub}
               widths {0.35 0.69 1.41 2.85 5.73} l_min 0.5 l_max 100}
    } \
    corners {
        tt_27  {process tt temp 27  res nom  cap nom}
        tt_m40 {process tt temp -40 res nom  cap nom}
        tt_125 {process tt temp 125 res nom  cap nom}
        ss_m40 {process ss temp -40 res high cap high}
        ss_125 {process ss temp 125 res high cap high}
        ff_m40 {process ff temp -40 res low  cap low}
        ff_125 {process ff temp 125 res low  cap low}
    } \
    model_files {
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
    } \
    extracted_files {
        corners/%process.spice
        corners/%process/specialized_cells.spice
        rescap/res_%res__cap_%cap.spice
        rescap/res_%res__cap_%cap__lin.spice
    } \
    extracted_names {nom typical high high low low} \
    search_box {w_over_l_max 1000 cc {0.3e-12 5e-12} rz {5e3 500e3} ibias {0.2e-6 2e-6} count {1 16}} \
    matching {
        file continuous/models_global.spice
        pfet {vt sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5}
        nfet {vt sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5}
    }
