// Fine-bank PI filter

module lasma_pi_filter (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              initialise,
    input  logic              tracking,
    input  logic [5:0]        preset_fine,
    input  logic [11:0]       preset_fraction,
    input  logic [15:0]       kp,
    input  logic [15:0]       ki,
    input  logic [15:0]       kp_small,
    input  logic [15:0]       ki_small,
    input  logic signed [4:0] error,
    output logic [5:0]        fine,
    output logic [15:0]       integrator_status
);

    // The integrator holds the fine code in Q6.12 and the gains are Q4.12,
    // so a product of a gain and an error (at most 9) stays under 2^20.
    localparam logic signed [20:0] INTEGRATOR_MAX = 21'sd262143;

    logic [17:0]        integrator;
    logic signed [20:0] integral_term;
    logic signed [20:0] proportional_term;
    logic signed [20:0] integrator_sum;
    logic signed [20:0] integrator_next;
    logic signed [20:0] output_sum;
    logic signed [20:0] output_code;
    logic [5:0]         output_low;
    logic [5:0]         fine_next;
    logic               small_error;
    logic [15:0]        kp_active;
    logic [15:0]        ki_active;

    // pick slope
    assign small_error = (error >= -5'sd1) && (error <= 5'sd1);
    assign kp_active = small_error ? kp_small : kp;
    assign ki_active = small_error ? ki_small : ki;

    // scale error
    assign integral_term     = $signed({5'd0, ki_active}) * 21'(error);
    assign proportional_term = $signed({5'd0, kp_active}) * 21'(error);

    // integrate with clamp
    // A late edge (positive error) must lower the code, because a larger
    // code adds capacitance and slows the DCO.
    always_comb begin
        integrator_sum = $signed({3'd0, integrator}) - integral_term;
        if (integrator_sum < 0)
            integrator_next = 21'sd0;
        else if (integrator_sum > INTEGRATOR_MAX)
            integrator_next = INTEGRATOR_MAX;
        else
            integrator_next = integrator_sum;
    end

    // add proportional path, floor to a code
    assign output_sum  = integrator_next - proportional_term;
    assign output_code = output_sum >>> 12;
    assign output_low  = output_code[5:0];

    always_comb begin
        if (output_code < 0)
            fine_next = 6'd0;
        else if (output_code > 21'sd63)
            fine_next = 6'd63;
        else
            fine_next = output_low;
    end

    // report in Q6.10
    assign integrator_status = integrator[17:2];

    // register outputs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= {6'd32, 12'd0};
            fine       <= 6'd32;
        end else if (initialise) begin
            integrator <= {preset_fine, preset_fraction};
            fine       <= preset_fine;
        end else if (tracking) begin
            integrator <= integrator_next[17:0];
            fine       <= fine_next;
        end
    end

endmodule
