// Plays the loop model's code records through dsm_digital and checks every output cycle
module dsm_digital_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam int SHOWN = 8;    // mismatches printed for each record

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [7:1] t = '0;
    logic [2:0] code;
    logic       ovl;

    dsm_digital dut (.clk, .rst, .t, .code, .ovl);

    always #25 clk = ~clk;

    // reference model
    // OVL is read straight off the last three codes registered since reset, so RST empties the list.
    logic [2:0] registered[$];
    logic [2:0] expected_code;
    logic       expected_ovl;

    function automatic void reference(input logic reset, input logic [7:1] bits);
        if (reset) begin
            registered.delete();
            expected_code = 3'd0;
        end else begin
            expected_code = 3'($countones(bits));
            registered.push_front(expected_code);
            if (registered.size() > 3)
                void'(registered.pop_back());
        end
        expected_ovl = registered.size() == 3 && (registered[0] == 3'd0 || registered[0] == 3'd7)
                       && registered[1] == registered[0] && registered[2] == registered[0];
    endfunction

    // record lines
    function automatic bit is_digit(input byte character, input byte highest);
        return character >= "0" && character <= highest;
    endfunction

    task automatic parse(input string line, output bit good, output logic reset, output logic [7:1] bits,
                         output int ones);
        good = line.len() == 11 && line[1] == " " && line[9] == " " && is_digit(line[0], "1") && is_digit(line[10], "7");
        for (int i = 0; i < 7; i++) begin
            good = good && is_digit(line[2 + i], "1");
            bits[7 - i] = line[2 + i] == "1";
        end
        reset = line[0] == "1";
        ones = line[10] - "0";
    endtask

    function automatic string chomp(input string line);
        while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
            line = line.substr(0, line.len() - 2);
        return line;
    endfunction

    int errors = 0;
    int played = 0;

    // one record line: inputs change half a cycle ahead of the edge that registers them
    task automatic check_cycle(input string path, input int number, input logic reset, input logic [7:1] bits,
                               input int ones, inout int wrong);
        @(negedge clk);
        rst = reset;
        t = bits;
        @(posedge clk);
        reference(reset, bits);
        #1;
        if (code !== expected_code || ovl !== expected_ovl || (!reset && code !== 3'(ones))) begin
            wrong++;
            if (wrong <= SHOWN)
                $display("%s:%0d: CODE %0d OVL %b, reference %0d %b, record %0d",
                         path, number, code, ovl, expected_code, expected_ovl, ones);
        end
    endtask

    task automatic play(input string path);
        int         record;
        int         number = 0;
        int         cycles = 0;
        int         wrong = 0;
        string      line;
        logic       reset;
        logic [7:1] bits;
        int         ones;
        bit         good;

        record = $fopen(path, "r");
        if (record == 0)
            $fatal(1, "%s: cannot open the record", path);

        while ($fgets(line, record) > 0) begin
            number++;
            line = chomp(line);
            if (number == 1 && (line.len() < 12 || line.substr(0, 11) != "# Generated "))
                $fatal(1, "%s:1: no generator line", path);
            if (line.len() == 0 || line[0] != "#") begin
                parse(line, good, reset, bits, ones);
                if (!good)
                    $fatal(1, "%s:%0d: not a record line: '%s'", path, number, line);
                check_cycle(path, number, reset, bits, ones, wrong);
                cycles++;
            end
        end
        $fclose(record);

        if (cycles == 0)
            $fatal(1, "%s: no cycles", path);
        $display("%s: %0d cycles, %0d errors", path, cycles, wrong);
        errors += wrong;
        played++;
    endtask

    initial begin
        string list_path;
        string path;
        int    list;

        if (!$value$plusargs("records=%s", list_path))
            $fatal(1, "no +records=LIST");
        list = $fopen(list_path, "r");
        if (list == 0)
            $fatal(1, "%s: cannot open the list of records", list_path);
        while ($fgets(path, list) > 0) begin
            path = chomp(path);
            if (path.len() > 0)
                play(path);
        end
        $fclose(list);

        if (played == 0)
            $fatal(1, "%s: no records", list_path);
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
