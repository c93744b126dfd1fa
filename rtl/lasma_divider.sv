// Sequential divider

module lasma_divider #(
    parameter int WIDTH = 20
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             busy,
    output logic             done
);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] held_divisor;
    logic [WIDTH:0]   trial;
    logic [$clog2(WIDTH+1)-1:0] bits_left;

    // shift and subtract one bit a cycle
    // A divisor of zero gives an all-ones quotient, which the users clamp.
    assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, held_divisor};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            quotient     <= '0;
            held_divisor <= '0;
            bits_left    <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remainder    <= '0;
                quotient     <= dividend;
                held_divisor <= divisor;
                bits_left    <= ($clog2(WIDTH+1))'(WIDTH);
                busy         <= 1'b1;
            end else if (busy) begin
                if (!trial[WIDTH]) begin
                    remainder <= trial[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                bits_left <= bits_left - 1'b1;
                if (bits_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
