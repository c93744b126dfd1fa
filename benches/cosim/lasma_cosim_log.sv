// Co-simulation cycle log
`timescale 1ps/1fs

module lasma_cosim_log #(
    parameter FILE = "lasma_logic_log.txt"
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        booted,
    input  logic [15:0] status,
    input  logic [5:0]  coarse,
    input  logic [5:0]  middle,
    input  logic [5:0]  fine,
    input  logic [2:0]  div_s,
    input  logic        lock
);

    integer file;
    real    fb_edge_ps;

    initial begin
        fb_edge_ps = -1.0;
        file = $fopen(FILE, "w");
        if (file == 0)
            $display("LASMA_COSIM_ERROR: cannot write %0s", FILE);
        else
            $fdisplay(file, "# time_ps fb_ps word state lock in_range early late coarse middle fine n");
    end

    // note feedback edges
    always @(posedge fb_clk) fb_edge_ps = $realtime;

    // log each reference cycle
    // The line is written 1 ps after the rising edge, so it holds the sample
    // that edge used and the codes it set.
    always @(posedge ref_clk) begin
        if (booted && file != 0) begin
            #1;
            $fdisplay(file, "%0.3f %0.3f %08b %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      $realtime - 1.0, fb_edge_ps, status[15:8], status[2:0], lock,
                      status[4], status[5], status[6], coarse, middle, fine, 8 + div_s);
            $fflush(file);
        end
    end

endmodule
