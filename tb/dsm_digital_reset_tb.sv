// Starts dsm_digital with unknown state and inputs, resets it for one clock and counts unknown outputs
module dsm_digital_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam int CYCLES = 40;

    // known codes after reset: runs at both ends, a jump between them and a bubble
    function automatic logic [7:1] known(input int cycle);
        case (cycle % 12)
            0, 1, 2, 3: return 7'b0000000;
            4, 5, 6:    return 7'b1111111;
            7:          return 7'b0000000;
            8:          return 7'b0000111;
            9:          return 7'b0011011;
            default:    return 7'b1111111;
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       rst;
    logic [7:1] t;
    logic [2:0] code;
    logic       ovl;
    int         unknown = 0;

    dsm_digital dut (.clk, .rst, .t, .code, .ovl);

    always #25 clk = ~clk;

    initial begin
        // unknown and toggling inputs, RST unknown
        repeat (3) begin
            @(negedge clk);
            rst = 1'bx;
            t = 7'bx;
            #10 t = 7'b1x0z1x0;
            @(negedge clk);
            rst = 1'b0;
            t = 7'b0101010;
            #10 t = 7'bz;
        end

        // RST for one clock, with the bits still unknown
        @(negedge clk);
        rst = 1'b1;
        t = 7'bx;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            unknown += $isunknown(code) + $isunknown(ovl);
            @(negedge clk);
            rst = 1'b0;
            t = known(cycle);
        end

        $display("x_outputs = %0d", unknown);
        $finish;
    end
endmodule
