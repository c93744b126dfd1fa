// Logic core of the co-simulation models
`timescale 1ps/1fs

module lasma_cosim_core #(
    parameter NAME   = "lasma_logic_cosim",
    parameter SETTLE = 0
) (
    input  logic       ref_clk,
    input  logic       fb_at_pin,
    input  logic       fb_clk,
    input  logic [7:0] q,
    output logic [5:0] coarse,
    output logic [5:0] middle,
    output logic [5:0] fine,
    output logic [2:0] div_s,
    output logic       lock,
    output logic       failed
);

    logic        logic_clock;
    logic        rst_n;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic        loaded;
    logic        booted;
    logic [5:0]  logic_coarse;
    logic [5:0]  logic_middle;
    logic [5:0]  logic_fine;
    logic [2:0]  logic_div_s;
    logic        logic_lock;
    logic        cal_fail;
    logic        ref_lost;
    logic [2:0]  state;

    // load presets
    lasma_cosim_boot #(.NAME(NAME), .SETTLE(SETTLE)) boot (
        .ref_clk        (ref_clk),
        .state          (state),
        .logic_clock    (logic_clock),
        .rst_n          (rst_n),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .loaded         (loaded),
        .booted         (booted),
        .failed         (failed)
    );

    // run the logic
    lasma_logic logic_core (
        .clk_ref        (logic_clock),
        .clk_fb         (fb_at_pin),
        .rst_n          (rst_n),
        .tdc_q          (q),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .coarse         (logic_coarse),
        .middle         (logic_middle),
        .fine           (logic_fine),
        .div_s          (logic_div_s),
        .lock           (logic_lock),
        .cal_fail       (cal_fail),
        .ref_lost       (ref_lost),
        .state          (state)
    );

    // drive presets until booted
    // The preset codes reach the pins from time zero, so the boot pulses
    // never show on them.
    always_comb begin
        if (loaded && !booted) begin
            coarse = 6'(boot.coarse);
            middle = 6'(boot.middle);
            fine   = 6'(boot.fine);
            div_s  = 3'(boot.n - 8);
            lock   = 1'b0;
        end else begin
            coarse = logic_coarse;
            middle = logic_middle;
            fine   = logic_fine;
            div_s  = logic_div_s;
            lock   = logic_lock;
        end
    end

    // log cycles
    lasma_cosim_log #(.FILE("lasma_logic_log.txt")) cycle_log (
        .ref_clk (logic_clock),
        .fb_clk  (fb_clk),
        .booted  (booted),
        .status  (reg_read_data),
        .coarse  (coarse),
        .middle  (middle),
        .fine    (fine),
        .div_s   (div_s),
        .lock    (lock)
    );

endmodule
