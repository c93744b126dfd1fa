// Fine-bank PI filter

module lasma_pi_filter (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               load,
    input  logic [17:0]        load_value,
    input  logic               update,
    input  logic signed [18:0] offset,
    input  logic [15:0]        kp,
    input  logic [15:0]        ki,
    input  logic [15:0]        kp_small,
    input  logic [15:0]        ki_small,
    input  logic signed [4:0]  error,
    input  logic signed [3:0]  dither,
    output logic [5:0]         fine_next,
    output logic [17:0]        integrator
);

    // The integrator holds the fine code in Q6.12 and the gains are Q4.12,
    // so a product of a gain and an error (at most 9) stays under 2^20.
    localparam logic signed [21:0] INTEGRATOR_MAX = 22'sd262143;

    // The decode gives nine error values, and the TDC word arrives half a
    // reference period before the filter's registers take its result. The
    // filter's next state is therefore worked out for each of the nine from
    // registers alone, a whole period ahead, and the word only selects one.
    // The values are -9, -7 to 5 in steps of 2, and 9: value v is 2v - 9,
    // but for the last, 9.
    localparam int VALUES = 9;

    function automatic logic signed [4:0] error_value(input int v);
        return (v == VALUES - 1) ? 5'sd9 : 5'(2 * v - 9);
    endfunction

    logic signed [21:0] integrator_base;
    logic [17:0]        integrator_choice [VALUES];
    logic [5:0]         fine_choice [VALUES];

    // scale error
    // The error is at most 9 in magnitude, so a gain times it is four
    // shifted copies of the gain, added and given the error's sign.
    function automatic logic signed [21:0] scale(input logic [15:0] gain, input logic signed [4:0] value);
        logic [3:0]  magnitude;
        logic [21:0] product;
        magnitude = (value < 0) ? 4'(-value) : 4'(value);
        product   = 22'd0;
        for (int i = 0; i < 4; i++)
            if (magnitude[i])
                product = product + (22'(gain) << i);
        return (value < 0) ? -$signed(product) : $signed(product);
    endfunction

    // The integrator and the re-centring offset are the same for every value.
    assign integrator_base = $signed({4'd0, integrator}) + 22'(offset);

    for (genvar v = 0; v < VALUES; v++) begin : by_error
        logic signed [21:0] integral_term;
        logic signed [21:0] proportional_term;
        logic signed [21:0] integrator_sum;
        logic signed [21:0] integrator_next;
        logic signed [21:0] output_sum;
        logic signed [21:0] output_code;

        // pick slope
        // Within one error unit of the boundary the TDC acts as a sign
        // detector, whose gain is set by the jitter, so it has gains of its own.
        localparam logic signed [4:0] VALUE = error_value(v);
        localparam logic SMALL = (VALUE >= -5'sd1) && (VALUE <= 5'sd1);

        assign integral_term     = scale(SMALL ? ki_small : ki, VALUE);
        assign proportional_term = scale(SMALL ? kp_small : kp, VALUE);

        // integrate with clamp
        // A late edge (positive error) must lower the code, because a larger
        // code adds capacitance and slows the DCO.
        always_comb begin
            integrator_sum = integrator_base - integral_term;
            if (integrator_sum < 0)
                integrator_next = 22'sd0;
            else if (integrator_sum > INTEGRATOR_MAX)
                integrator_next = INTEGRATOR_MAX;
            else
                integrator_next = integrator_sum;
        end

        // add proportional path and dither, floor to a code
        assign output_sum  = integrator_next - proportional_term;
        assign output_code = (output_sum >>> 12) + 22'(dither);

        always_comb begin
            if (output_code < 0)
                fine_choice[v] = 6'd0;
            else if (output_code > 22'sd63)
                fine_choice[v] = 6'd63;
            else
                fine_choice[v] = output_code[5:0];
        end
        assign integrator_choice[v] = integrator_next[17:0];
    end

    // select by the word
    // An error outside the nine (none that the decode gives) takes the
    // integrator as it stands and its code.
    logic [17:0] integrator_selected;

    always_comb begin
        integrator_selected = integrator;
        fine_next           = integrator[17:12];
        for (int v = 0; v < VALUES; v++) begin
            if (error == error_value(v)) begin
                integrator_selected = integrator_choice[v];
                fine_next           = fine_choice[v];
            end
        end
    end

    // register the integrator
    // The fine code itself is registered by the parent, which also drives
    // the bank from loads and the normalisation sweep.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            integrator <= {6'd32, 12'd0};
        else if (load)
            integrator <= load_value;
        else if (update)
            integrator <= integrator_selected;
    end

endmodule
