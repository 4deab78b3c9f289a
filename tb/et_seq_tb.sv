`timescale 1ns / 1ps

module et_seq_tb;

    localparam realtime PERIOD = 1000ns;
    // inputs change this long after a CLK fall, as D does behind the comparator's latch
    localparam realtime DRIVE = 10ns;
    localparam int WAKE_CYCLES = 32;
    localparam int RESET_CYCLES = 3;
    localparam int MAX_EVENTS = 16;
    localparam int MAX_COUNT = 512;

    logic clk = 1'b0;
    logic por_n;
    logic start = 1'b0;
    logic awake = 1'b0;
    logic [1:0] osr_sel = 2'b00;
    logic d = 1'b0;
    logic rst, chop, pd, busy, done, err;
    logic signed [18:0] s;

    et_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int cases = 0;
    int unknown_outputs = 0;
    int wakes = 0;

    // bench state between cases
    typedef enum {ASLEEP, WAKING, READY} power_t;
    power_t power = ASLEEP;
    int waking = 0;
    logic done_level = 1'b0;
    logic err_level = 1'b0;
    logic signed [18:0] result = '0;
    logic awake_level = 1'b0;
    logic [1:0] osr_level = 2'b00;

    // the case being run
    string name = "power_up";
    int osr_select, count, idle, expected, events, applied;
    int event_cycle [MAX_EVENTS];
    string event_kind [MAX_EVENTS];
    string event_argument [MAX_EVENTS];
    logic held [2];
    logic bits [2][MAX_COUNT];
    bit failed;

    function automatic int unknown();
        return int'((^rst) === 1'bx) + int'((^chop) === 1'bx) + int'((^pd) === 1'bx) + int'((^busy) === 1'bx) +
               int'((^done) === 1'bx) + int'((^err) === 1'bx) + int'((^s) === 1'bx);
    endfunction

    task automatic expect_levels(string where, int cycle, logic rst_level, logic chop_level, logic pd_level,
                                 logic busy_level, logic done_level_now, logic err_level_now,
                                 logic signed [18:0] s_level);
        unknown_outputs += unknown();
        if (rst !== rst_level || chop !== chop_level || pd !== pd_level || busy !== busy_level ||
            done !== done_level_now || err !== err_level_now || s !== s_level) begin
            if (!failed)
                $display("mismatch %s %s cycle %0d rst %b/%b chop %b/%b pd %b/%b busy %b/%b done %b/%b err %b/%b s %0d/%0d",
                         name, where, cycle, rst, rst_level, chop, chop_level, pd, pd_level, busy, busy_level,
                         done, done_level_now, err, err_level_now, s, s_level);
            failed = 1;
        end
    endtask

    // por_n falls and rises between CLK edges; start and awake are high while it is low and on the
    // first CLK rise after it rises, which the synchronizer keeps in reset, and must be ignored
    task automatic power_on(string label);
        failed = 0;
        #137ns por_n = 1'b0;
        start = 1'b1;
        awake = 1'b1;
        osr_sel = 2'b10;
        #1ns expect_levels(label, -1, 1, 0, 1, 0, 0, 0, 0);
        repeat (2) begin
            @(negedge clk);
            #DRIVE expect_levels(label, -1, 1, 0, 1, 0, 0, 0, 0);
        end
        #300ns por_n = 1'b1;
        for (int cycle = 1; cycle <= 2; cycle++) begin
            @(negedge clk);
            #DRIVE expect_levels(label, cycle, 1, 0, 1, 0, 0, 0, 0);
        end
        start = 1'b0;
        awake = awake_level;
        osr_sel = osr_level;
        // reset test: no output may be unknown after the power-on reset
        if (unknown() != 0) begin
            $display("unknown %s rst %b chop %b pd %b busy %b done %b err %b s %b", label, rst, chop, pd, busy,
                     done, err, s);
            failed = 1;
        end
        $display("reset %s %s", label, failed ? "FAIL" : "pass");
        failures += failed;
        power = ASLEEP;
        done_level = 1'b0;
        err_level = 1'b0;
        result = '0;
    endtask

    // {rst, chop, busy, done} after the CLK rise that starts cycle k of a conversion counted from
    // its first reset cycle; k < 0 is the WAKE
    function automatic logic [3:0] levels(int k);
        int second, finish;
        second = 2 * RESET_CYCLES + count;
        finish = second + count;
        if (k < 0)
            return 4'b1010;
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

    // the inputs for the CLK rise of cycle j, from the events after the CLK fall of cycle j - 1:
    // level changes first, then the one-cycle pulses and unknowns
    task automatic drive(int j);
        if (j == 0)
            osr_level = 2'(osr_select);
        for (int e = 0; e < events; e++) begin
            if (event_cycle[e] != j - 1)
                continue;
            if (event_kind[e] == "flip")
                osr_level = ~osr_level;
            else if (event_kind[e] == "awake")
                awake_level = event_argument[e] == "1";
        end
        start = j == 0;
        osr_sel = osr_level;
        awake = awake_level;
        for (int e = 0; e < events; e++) begin
            if (event_cycle[e] != j - 1)
                continue;
            applied += event_kind[e] != "por";
            if (event_kind[e] == "start")
                start = 1'b1;
            else if (event_kind[e] == "refuse") begin
                start = 1'b1;
                osr_sel = 2'b11;
            end else if (event_kind[e] == "unknown") begin
                if (event_argument[e] == "start")
                    start = 1'bx;
                else if (event_argument[e] == "awake")
                    awake = 1'bx;
                else if (event_argument[e] == "osr_sel1")
                    osr_sel[1] = 1'bx;
                else if (event_argument[e] == "osr_sel0")
                    osr_sel[0] = 1'bx;
                else
                    osr_sel = 2'bxx;
            end
        end
    endtask

    // the macro between conversions, after the CLK rise that sampled these inputs; an unknown
    // AWAKE moves nothing, and a START is refused with OSR_SEL 11 and ignored during a wake
    task automatic track(logic start_in, logic [1:0] osr_in, logic awake_in);
        case (power)
            WAKING: begin
                waking++;
                if (waking == WAKE_CYCLES)
                    power = READY;
                if (waking == WAKE_CYCLES && awake_in === 1'b0)
                    power = ASLEEP;
            end
            default: begin
                if (start_in === 1'b1) begin
                    if (osr_in !== 2'b11)
                        $fatal(1, "%s: a START in idle would be taken", name);
                    err_level = 1'b1;
                end
                if (power == ASLEEP && awake_in === 1'b1) begin
                    power = WAKING;
                    waking = 0;
                end else if (power == READY && awake_in === 1'b0)
                    power = ASLEEP;
            end
        endcase
    endtask

    function automatic bit cut_at(int j);
        for (int e = 0; e < events; e++)
            if (event_kind[e] == "por" && event_cycle[e] == j)
                return 1;
        return 0;
    endfunction

    // cycle j runs from the j-th CLK rise after the one that samples START (j = 0); idle cycles
    // count back from j = -1
    task automatic convert();
        int wake, finish;
        logic [3:0] level;
        logic start_in, awake_in, pd_level;
        logic [1:0] osr_in;
        failed = 0;
        applied = 0;
        wake = 0;
        finish = 0;

        for (int j = -idle; ; j++) begin
            if (j == 0) begin
                if (power == WAKING)
                    $fatal(1, "%s: START comes during a wake", name);
                wake = power == ASLEEP ? WAKE_CYCLES : 0;
                finish = wake + 2 * RESET_CYCLES + 2 * count;
                done_level = 1'b0;
                err_level = 1'b0;
            end
            drive(j);
            // the decision set for the CLK rise of cycle j is the one taken in cycle j - 1
            d = j < 1 ? held[0] : decision(j - 1 - wake);
            start_in = start;
            osr_in = osr_sel;
            awake_in = awake;

            @(negedge clk);
            #DRIVE;
            if (j < 0) begin
                track(start_in, osr_in, awake_in);
                expect_levels("idle", j, 1, 0, power == ASLEEP, power == WAKING, done_level, err_level, result);
            end else begin
                level = levels(j - wake);
                pd_level = j == finish && awake_in === 1'b0;
                expect_levels("run", j, level[3], level[2], pd_level, level[1], level[0], 1'b0,
                              j < finish ? result : expected[18:0]);
            end

            if (cut_at(j)) begin
                $display("cut %s %s", name, failed ? "FAIL" : "pass");
                failures += failed;
                power_on(name);
                return;
            end
            if (j == finish)
                break;
        end
        if (applied != events)
            $fatal(1, "%s: an event falls after DONE", name);

        power = READY;
        if (pd_level)
            power = ASLEEP;
        cases++;
        failures += failed;
        done_level = 1'b1;
        result = expected[18:0];
        $display("case %s osr %0d s %0d expected %0d %s", name, count, s, expected, failed ? "FAIL" : "pass");
    endtask

    // every fall of PD opens a wake: PD low with RST and BUSY high for exactly WAKE_CYCLES
    // cycles, after which BUSY falls (a wake that AWAKE started) or the conversion's 3-cycle reset
    // follows and RST falls; a power-on reset ends a wake unjudged
    int wake_length = 0;
    bit wake_cut = 0;
    string wake_name;
    logic pd_before = 1'b1;

    always @(negedge por_n)
        wake_cut = 1;

    always @(negedge clk) begin
        bit good;
        if (wake_length > 0) begin
            if (wake_cut)
                wake_length = 0;
            else if (pd === 1'b0 && rst === 1'b1 && busy === 1'b1)
                wake_length++;
            else begin
                good = (busy === 1'b0 && rst === 1'b1 && wake_length == WAKE_CYCLES) ||
                       (busy === 1'b1 && rst === 1'b0 && pd === 1'b0 && wake_length == WAKE_CYCLES + RESET_CYCLES);
                if (!good)
                    $display("mismatch %s wake after %0d cycles rst %b pd %b busy %b", wake_name, wake_length,
                             rst, pd, busy);
                $display("wake %s %s", wake_name, good ? "pass" : "FAIL");
                wakes++;
                failures += !good;
                wake_length = 0;
            end
        end
        if (pd_before === 1'b1 && pd === 1'b0) begin
            wake_name = name;
            wake_cut = 0;
            wake_length = 1;
            if (rst !== 1'b1 || busy !== 1'b1) begin
                $display("mismatch %s wake opened with rst %b busy %b", wake_name, rst, busy);
                $display("wake %s FAIL", wake_name);
                wakes++;
                failures++;
                wake_length = 0;
            end
        end
        pd_before = pd;
    end

    task automatic garbled(string line);
        $fatal(1, "unreadable case line: %s", line);
    endtask

    task automatic read_half(string line, int index);
        string text;
        int level;
        if ($sscanf(line, "half %d %s", level, text) != 2 || text.len() != count || level < 0 || level > 1)
            garbled(line);
        held[index] = level[0];
        for (int n = 0; n < count; n++) begin
            if (text[n] != "0" && text[n] != "1")
                garbled(line);
            bits[index][n] = text[n] == "1";
        end
    endtask

    // at CYCLE KIND [ARGUMENT]: the event acts after the CLK fall of cycle CYCLE
    function automatic bit event_readable(int cycle, string kind, string argument, int fields);
        if (cycle < -idle - 1 || events == MAX_EVENTS)
            return 0;
        if (kind == "flip" || kind == "start" || kind == "refuse" || kind == "por")
            return fields == 2 && cycle != -1 && (kind != "por" || cycle >= -idle);
        if (kind == "awake")
            return fields == 3 && (argument == "0" || argument == "1");
        if (kind == "unknown")
            return fields == 3 && (argument == "awake" || argument == "osr_sel" || argument == "osr_sel1" ||
                                   argument == "osr_sel0" || (argument == "start" && cycle != -1));
        return 0;
    endfunction

    initial begin
        string path, line, kind, argument;
        int file, cycle, fields;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        power_on("power_up");

        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "case %s %d %d %d %d", name, osr_select, count, idle, expected) != 5 ||
                osr_select < 0 || osr_select > 2 || (count != 64 && count != 256 && count != 512) || idle < 0)
                garbled(line);
            events = 0;
            forever begin
                if ($fgets(line, file) == 0)
                    garbled(line);
                if (line.substr(0, 2) != "at ")
                    break;
                argument = "";
                fields = $sscanf(line, "at %d %s %s", cycle, kind, argument);
                if (!event_readable(cycle, kind, argument, fields))
                    garbled(line);
                event_cycle[events] = cycle;
                event_kind[events] = kind;
                event_argument[events] = argument;
                events++;
            end
            read_half(line, 0);
            if ($fgets(line, file) == 0)
                garbled(line);
            read_half(line, 1);
            convert();
        end
        $fclose(file);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wakes = %0d", wakes);
        $finish(0);
    end

endmodule
