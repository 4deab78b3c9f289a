`timescale 1ns / 1ps

module et_seq_tb;

    localparam realtime PERIOD = 1000ns;
    // inputs change this long after a CLK fall, as D does behind the comparator's latch
    localparam realtime DRIVE = 10ns;
    localparam int POWER_UP_CYCLES = 12;
    localparam int RESET_CYCLES = 3;

    logic clk = 1'b0;
    logic por_n;
    logic start = 1'b0;
    logic osr_sel = 1'b0;
    logic d = 1'b0;
    logic rst, chop, busy, done;
    logic signed [17:0] s;

    et_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int cases = 0;
    int unknown_outputs = 0;

    // bench state between conversions
    logic done_level = 1'b0;
    logic signed [17:0] result = '0;

    // the case being run
    string name, x_input;
    int osr_select, idle, osr_flip, start_again, por_at, x_at, expected, count;
    logic held [2];
    logic bits [2][256];
    bit failed;

    function automatic int unknown();
        return int'((^rst) === 1'bx) + int'((^chop) === 1'bx) + int'((^busy) === 1'bx) +
               int'((^done) === 1'bx) + int'((^s) === 1'bx);
    endfunction

    task automatic expect_levels(string where, int cycle, logic rst_level, logic chop_level,
                                 logic busy_level, logic done_level_now, logic signed [17:0] s_level);
        unknown_outputs += unknown();
        if (rst !== rst_level || chop !== chop_level || busy !== busy_level || done !== done_level_now ||
            s !== s_level) begin
            if (!failed)
                $display("mismatch %s %s cycle %0d rst %b/%b chop %b/%b busy %b/%b done %b/%b s %0d/%0d",
                         name, where, cycle, rst, rst_level, chop, chop_level, busy, busy_level,
                         done, done_level_now, s, s_level);
            failed = 1;
        end
    endtask

    // por_n falls and rises between CLK edges; start is raised in the power-up reset and on the
    // CLK rise that ends it, and must be ignored both times
    task automatic power_on(string label);
        failed = 0;
        #137ns por_n = 1'b0;
        #1ns expect_levels(label, -1, 1, 0, 1, 0, 0);
        repeat (2) begin
            @(negedge clk);
            #DRIVE expect_levels(label, -1, 1, 0, 1, 0, 0);
        end
        start = 1'b0;
        #300ns por_n = 1'b1;
        for (int cycle = 1; cycle <= POWER_UP_CYCLES + 3; cycle++) begin
            @(negedge clk);
            #DRIVE expect_levels(label, cycle, 1, 0, cycle < POWER_UP_CYCLES, 0, 0);
            start = cycle == 5 || cycle == POWER_UP_CYCLES - 1;
            osr_sel = cycle == 5;
        end
        // reset test: no output may be unknown after the power-up reset
        if (unknown() != 0) begin
            $display("unknown %s rst %b chop %b busy %b done %b s %b", label, rst, chop, busy, done, s);
            failed = 1;
        end
        $display("reset %s %s", label, failed ? "FAIL" : "pass");
        failures += failed;
        done_level = 1'b0;
        result = '0;
    endtask

    // {rst, chop, busy, done} after the CLK rise that starts cycle k
    function automatic logic [3:0] levels(int k);
        int second, finish;
        second = 2 * RESET_CYCLES + count;
        finish = second + count;
        return {k < RESET_CYCLES || (k >= RESET_CYCLES + count && k < second) || k >= finish,
                k > RESET_CYCLES + count && k <= finish,
                k < finish,
                k >= finish};
    endfunction

    function automatic logic decision(int k);
        int second;
        second = 2 * RESET_CYCLES + count;
        if (k < RESET_CYCLES)
            return held[0];
        if (k < RESET_CYCLES + count)
            return bits[0][k - RESET_CYCLES];
        if (k < second)
            return held[1];
        if (k < second + count)
            return bits[1][k - second];
        return held[1];
    endfunction

    // true when the case drives this input unknown for the cycle after the CLK fall of cycle k
    function automatic bit x_driven(string port, int k);
        return x_input == port && x_at == k;
    endfunction

    // cycle k runs from the k-th CLK rise after the one that sampled START (k = 0); idle cycles
    // count back from k = -1
    task automatic convert();
        logic [3:0] level;
        logic osr_level;
        int finish;
        finish = 2 * RESET_CYCLES + 2 * count;
        failed = 0;

        osr_level = osr_sel;
        for (int cycle = 0; cycle < idle; cycle++) begin
            start = x_driven("start", cycle - idle - 1) ? 1'bx : 1'b0;
            osr_sel = x_driven("osr_sel", cycle - idle - 1) ? 1'bx : osr_level;
            d = held[0];
            @(negedge clk);
            #DRIVE expect_levels("idle", cycle, 1, 0, 0, done_level, result);
        end

        start = 1'b1;
        osr_level = osr_select[0];
        osr_sel = x_driven("osr_sel", -1) ? 1'bx : osr_level;
        d = held[0];
        for (int k = 0; k <= finish; k++) begin
            @(negedge clk);
            #DRIVE;
            level = levels(k);
            expect_levels("run", k, level[3], level[2], level[1], level[0], k < finish ? result : expected[17:0]);
            if (k == por_at) begin
                $display("cut %s %s", name, failed ? "FAIL" : "pass");
                failures += failed;
                power_on(name);
                return;
            end
            if (k == finish)
                break;
            start = x_driven("start", k) ? 1'bx : k == start_again;
            if (k == osr_flip)
                osr_level = ~osr_level;
            osr_sel = x_driven("osr_sel", k) ? 1'bx : osr_level;
            d = decision(k);
        end
        osr_sel = osr_level;

        cases++;
        failures += failed;
        done_level = 1'b1;
        result = expected[17:0];
        $display("case %s osr %0d s %0d expected %0d %s", name, count, s, expected, failed ? "FAIL" : "pass");
    endtask

    task automatic garbled(string line);
        $fatal(1, "unreadable case line: %s", line);
    endtask

    task automatic read_half(int file, int index);
        string line, text;
        int level;
        if ($fgets(line, file) == 0 || $sscanf(line, "half %d %s", level, text) != 2 ||
            text.len() != count || level < 0 || level > 1)
            garbled(line);
        held[index] = level[0];
        for (int n = 0; n < count; n++) begin
            if (text[n] != "0" && text[n] != "1")
                garbled(line);
            bits[index][n] = text[n] == "1";
        end
    endtask

    initial begin
        string path, line, word;
        int file;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        name = "power_up";
        power_on("power_up");

        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "case %s %d %d %d %d %d %s %d %d", name, osr_select, idle, osr_flip, start_again,
                        por_at, x_input, x_at, expected) != 9 || osr_select < 0 || osr_select > 1 || idle < 0 ||
                (x_input != "none" && x_input != "start" && x_input != "osr_sel") || (x_input == "start" && x_at == -1) ||
                (x_input != "none" && x_at < -idle - 1))
                garbled(line);
            count = osr_select ? 256 : 64;
            read_half(file, 0);
            read_half(file, 1);
            convert();
        end
        $fclose(file);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
