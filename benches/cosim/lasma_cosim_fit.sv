// Co-simulation DCO law loader
`timescale 1ps/1fs

module lasma_cosim_fit (
    output logic loaded,
    output logic failed
);

    // fitted law, read by the parent after loaded rises
    real f_hz;
    real coarse_ref;
    real middle_ref;
    real fine_ref;
    real hz_per_coarse;
    real hz_per_middle;
    real hz_per_fine;
    real hz_per_fine2;
    real t_fb_offset_ps;
    real t_bridge_ps;
    real t_code_ps;

    lasma_cosim_keys #(.NAME("lasma_settle_cosim"), .FILE("lasma_fit.txt")) keys ();

    assign failed = keys.failed;

    // read lasma_fit.txt
    // Every bank slope must be negative, since a larger code adds capacitance.
    initial begin
        loaded = 1'b0;
        keys.add("f_hz",           1.0e9,  10.0e9,  1'b0, 1'b1);
        keys.add("coarse_ref",     0.0,    63.0,    1'b0, 1'b1);
        keys.add("middle_ref",     0.0,    63.0,    1'b0, 1'b1);
        keys.add("fine_ref",       0.0,    63.0,    1'b0, 1'b1);
        keys.add("hz_per_coarse",  -1.0e9, -1.0e-3, 1'b0, 1'b1);
        keys.add("hz_per_middle",  -1.0e9, -1.0e-3, 1'b0, 1'b1);
        keys.add("hz_per_fine",    -1.0e9, -1.0e-3, 1'b0, 1'b1);
        keys.add("hz_per_fine2",   -1.0e6, 1.0e6,   1'b0, 1'b1);
        keys.add("t_fb_offset_ps", 0.0,    2000.0,  1'b0, 1'b1);
        keys.add("t_bridge_ps",    0.0,    200.0,   1'b0, 1'b1);
        keys.add("t_code_ps",      0.0,    2000.0,  1'b0, 1'b1);
        keys.read;

        f_hz           = keys.value("f_hz");
        coarse_ref     = keys.value("coarse_ref");
        middle_ref     = keys.value("middle_ref");
        fine_ref       = keys.value("fine_ref");
        hz_per_coarse  = keys.value("hz_per_coarse");
        hz_per_middle  = keys.value("hz_per_middle");
        hz_per_fine    = keys.value("hz_per_fine");
        hz_per_fine2   = keys.value("hz_per_fine2");
        t_fb_offset_ps = keys.value("t_fb_offset_ps");
        t_bridge_ps    = keys.value("t_bridge_ps");
        t_code_ps      = keys.value("t_code_ps");
        if (!keys.failed && t_fb_offset_ps <= t_bridge_ps)
            keys.fault($sformatf("lasma_fit.txt: t_fb_offset_ps %0g must exceed t_bridge_ps %0g", t_fb_offset_ps, t_bridge_ps));
        loaded = !keys.failed;
    end

endmodule
