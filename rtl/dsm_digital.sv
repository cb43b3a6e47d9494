// Output logic of the modulator. The seven retimed thermometer bits are counted, so a bubble
// costs one LSB and no more, and the count is registered on the next rising CLK edge as CODE.
// OVL rises together with the third consecutive CODE at the same end (0 or 7) and stays high
// while that end code holds. RST is synchronous and clears CODE, OVL and the run count.
module dsm_digital (
    input  logic       clk,
    input  logic       rst,
    input  logic [7:1] t,
    output logic [2:0] code,
    output logic       ovl
);

    logic [2:0] ones;
    logic [1:0] run;
    logic [1:0] run_next;
    logic       end_code;

    always_comb begin
        ones = '0;
        for (int i = 1; i <= 7; i++)
            ones = ones + 3'(t[i]);
    end

    // length of the present run of one end code, counted up to 3
    assign end_code = (ones == 3'd0) || (ones == 3'd7);
    always_comb begin
        if (!end_code)
            run_next = 2'd0;
        else if (ones != code || run == 2'd0)
            run_next = 2'd1;
        else if (run == 2'd3)
            run_next = 2'd3;
        else
            run_next = run + 2'd1;
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            code <= '0;
            run  <= '0;
            ovl  <= 1'b0;
        end else begin
            code <= ones;
            run  <= run_next;
            ovl  <= (run_next == 2'd3);
        end
    end

endmodule
