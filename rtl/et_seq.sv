module et_seq (
    input  logic               clk,
    input  logic               por_n,
    input  logic               start,
    input  logic               awake,
    input  logic [1:0]         osr_sel,
    input  logic               d,
    output logic               rst,
    output logic               chop,
    output logic               pd,
    output logic               busy,
    output logic               done,
    output logic               err,
    output logic signed [18:0] s
);

    // 32 cycles cover the slowest corner's wake of 25 us with 20% to spare at 1 MHz, and
    // include the 12 cycles that Int1's SC common-mode loop needs after power-up
    localparam int WAKE_CYCLES = 32;
    localparam int RESET_CYCLES = 3;
    localparam int SYNC_STAGES = 2;
    localparam logic [1:0] REFUSED = 2'b11;

    typedef enum logic [2:0] {SLEEP, WAKE, IDLE, SETTLE, COUNT} state_t;

    state_t state;
    logic [4:0] timer;
    logic [8:0] count;
    logic [1:0] osr;
    logic half;
    logic converting;
    logic signed [10:0] first;
    logic signed [18:0] second;

    // the swapped half is subtracted, so its decisions enter with the opposite sign
    logic signed [10:0] step;
    logic signed [18:0] sum;
    logic last;

    assign step = (d ^ half) ? 11'sd1 : -11'sd1;
    assign sum = second + 19'(first);

    // written so that an unknown osr ends each half at a count that silicon can take (0x and x1
    // at 255, x0 and 1x at 511), where a compare with an unknown count would never end the half
    assign last = count == 9'd511 || ((!osr[1] || osr[0]) && count == 9'd255) ||
                  (!osr[1] && !osr[0] && count == 9'd63);

    // por_n is asserted at once and released through a synchronizer, so that every flip-flop
    // leaves reset on the same CLK rise
    logic [SYNC_STAGES-1:0] release_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[SYNC_STAGES-2:0], 1'b1};
    end

    assign reset_n = release_sync[SYNC_STAGES-1];

    // in SLEEP and IDLE the AWAKE branch comes first and a START that is taken overrides it;
    // every test of AWAKE is written so that an unknown level leaves PD where it is
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= SLEEP;
            timer <= '0;
            count <= '0;
            osr <= '0;
            half <= 1'b0;
            converting <= 1'b0;
            first <= '0;
            second <= '0;
            rst <= 1'b1;
            chop <= 1'b0;
            pd <= 1'b1;
            busy <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
            s <= '0;
        end else begin
            case (state)
                SLEEP: begin
                    chop <= 1'b0;
                    if (awake) begin
                        state <= WAKE;
                        timer <= '0;
                        converting <= 1'b0;
                        pd <= 1'b0;
                        busy <= 1'b1;
                    end
                    if (start) begin
                        // an unknown OSR_SEL takes this START rather than refusing it
                        if (osr_sel == REFUSED)
                            err <= 1'b1;
                        else begin
                            state <= WAKE;
                            timer <= '0;
                            converting <= 1'b1;
                            osr <= osr_sel;
                            half <= 1'b0;
                            second <= '0;
                            pd <= 1'b0;
                            busy <= 1'b1;
                            done <= 1'b0;
                            err <= 1'b0;
                        end
                    end
                end

                // rst and busy are high and pd low for WAKE_CYCLES, whatever AWAKE does meanwhile
                WAKE: begin
                    timer <= timer + 5'd1;
                    if (timer == 5'(WAKE_CYCLES - 1)) begin
                        timer <= '0;
                        if (converting)
                            state <= SETTLE;
                        else begin
                            state <= IDLE;
                            busy <= 1'b0;
                            if (!awake) begin
                                state <= SLEEP;
                                pd <= 1'b1;
                            end
                        end
                    end
                end

                IDLE: begin
                    chop <= 1'b0;
                    if (!awake) begin
                        state <= SLEEP;
                        pd <= 1'b1;
                    end
                    if (start) begin
                        if (osr_sel == REFUSED)
                            err <= 1'b1;
                        else begin
                            state <= SETTLE;
                            timer <= '0;
                            osr <= osr_sel;
                            half <= 1'b0;
                            second <= '0;
                            pd <= 1'b0;
                            busy <= 1'b1;
                            done <= 1'b0;
                            err <= 1'b0;
                        end
                    end
                end

                // rst is high here; chop moves one cycle after rst rose and two before it falls
                SETTLE: begin
                    timer <= timer + 5'd1;
                    if (timer == 5'd0)
                        chop <= half;
                    if (timer == 5'(RESET_CYCLES - 1)) begin
                        state <= COUNT;
                        count <= '0;
                        first <= '0;
                        rst <= 1'b0;
                    end
                end

                // the edge that released rst is not counted: the decision it sees was held over from reset
                COUNT: begin
                    first <= first + step;
                    second <= sum;
                    count <= count + 9'd1;
                    if (last) begin
                        rst <= 1'b1;
                        timer <= '0;
                        if (half) begin
                            state <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            s <= sum;
                            // pd rises on the edge that raises done, so the macro sleeps even if
                            // the clock stops here
                            if (!awake) begin
                                state <= SLEEP;
                                pd <= 1'b1;
                            end
                        end else begin
                            state <= SETTLE;
                            half <= 1'b1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
