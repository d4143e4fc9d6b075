# IHP SG13G2 3.3 V devices, read from $PDK_ROOT/ihp-sg13g2
# Finger and L ranges come from the model card's valid range and the kit's PCell limits, the passives'
# ranges from the same PCell limits. cap_cmim takes sides of 2 to 30 um, the wmin, lmin, wmax and lmax of
# the kit's Magic generator (libs.tech/magic/ihp-sg13g2-cap.tcl), which moves a side outside them to the
# nearer limit with only a warning and draws on, so a larger Cc is drawn as several squares. The PCell's
# own minimum of 1.14 um is smaller than the generator's. Matching names the parameters that give one
# device's VT sigma (V) and mobility sigma (relative) at 1 um2. A MOS instance of an extracted netlist takes
# the parameters of its 'extracted' entry: without pre_layout=0 the models add their own estimate of the
# layout's fringe and overlap capacitance to what the extraction holds.
dict create \
    name ihp-sg13g2 \
    pdk ihp-sg13g2 \
    models libs.tech/ngspice/models \
    init libs.tech/ngspice/.spiceinit \
    style sections \
    unit u \
    vdd 3.3 \
    grid 0.005 \
    devices {
        sg13_hv_nmos {kind mos type nmos name sg13_hv_nmos pins {d g s b} fingers ng probe n.%s.nsg13_hv_nmos current ids
                      finger_min 0.3 finger_max 10 l_min 0.45 l_max 10 extracted {pre_layout 0}}
        sg13_hv_pmos {kind mos type pmos name sg13_hv_pmos pins {d g s b} fingers ng probe n.%s.nsg13_hv_pmos current ids
                      finger_min 0.3 finger_max 10 l_min 0.4 l_max 10 extracted {pre_layout 0}}
        cap_cmim     {kind cap name cap_cmim pins {c0 c1} w_min 2 w_max 30 l_min 2 l_max 30}
        rhigh        {kind res name rhigh pins {r0 r1 sub} property_pins {sub body} w_min 0.5 w_max 1000 l_min 0.96 l_max 1000}
    } \
    corners {
        tt_27  {process tt temp 27  res typ cap typ}
        tt_m40 {process tt temp -40 res typ cap typ}
        tt_125 {process tt temp 125 res typ cap typ}
        ss_m40 {process ss temp -40 res wcs cap wcs}
        ss_125 {process ss temp 125 res wcs cap wcs}
        ff_m40 {process ff temp -40 res bcs cap bcs}
        ff_125 {process ff temp 125 res bcs cap bcs}
    } \
    sections {
        cornerMOShv.lib mos_%process
        cornerRES.lib   res_%res
        cornerCAP.lib   cap_%cap
    } \
    search_box {w_over_l_max 1000 cc {0.3e-12 5e-12} rz {5e3 500e3} ibias {0.2e-6 2e-6} count {1 16}} \
    matching {
        file sg13g2_moshv_mismatch.lib
        sg13_hv_pmos {vt sg13g2_hv_pmos_delvto_mm beta sg13g2_hv_pmos_factuo_mm}
        sg13_hv_nmos {vt sg13g2_hv_nmos_delvto_mm beta sg13g2_hv_nmos_factuo_mm}
    }
