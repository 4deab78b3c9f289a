module et_seq (
    input  logic               clk,
    input  logic               por_n,
    input  logic               start,
    input  logic               osr_sel,
    input  logic               d,
    output logic               rst,
    output logic               chop,
    output logic               busy,
    output logic               done,
    output logic signed [17:0] s
);

    localparam int POWER_UP_CYCLES = 12;
    localparam int RESET_CYCLES = 3;
    localparam int SYNC_STAGES = 2;

    typedef enum logic [1:0] {POWER_UP, IDLE, SETTLE, COUNT} state_t;

    state_t state;
    logic [3:0] timer;
    logic [7:0] count;
    logic osr;
    logic half;
    logic signed [9:0] first;
    logic signed [17:0] second;

    // the swapped half is subtracted, so its decisions enter with the opposite sign
    logic signed [9:0] step;
    logic signed [17:0] sum;
    logic last;

    assign step = (d ^ half) ? 10'sd1 : -10'sd1;
    assign sum = second + 18'(first);

    // written so that an unknown osr ends each half at 255 in simulation, one of the two counts
    // that silicon can take, where a compare with an unknown count would never end the half
    assign last = count == 8'd255 || (!osr && count == 8'd63);

    // por_n is asserted at once and released through a synchronizer, so that every flip-flop
    // leaves reset on the same CLK rise; the power-up reset counts the synchronizer's cycles
    logic [SYNC_STAGES-1:0] release_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[SYNC_STAGES-2:0], 1'b1};
    end

    assign reset_n = release_sync[SYNC_STAGES-1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= POWER_UP;
            timer <= '0;
            count <= '0;
            osr <= 1'b0;
            half <= 1'b0;
            first <= '0;
            second <= '0;
            rst <= 1'b1;
            chop <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
            s <= '0;
        end else begin
            case (state)
                POWER_UP: begin
                    timer <= timer + 4'd1;
                    if (timer == 4'(POWER_UP_CYCLES - SYNC_STAGES - 1)) begin
                        state <= IDLE;
                        busy <= 1'b0;
                    end
                end

                IDLE: begin
                    chop <= 1'b0;
                    if (start) begin
                        state <= SETTLE;
                        timer <= '0;
                        osr <= osr_sel;
                        half <= 1'b0;
                        second <= '0;
                        busy <= 1'b1;
                        done <= 1'b0;
                    end
                end

                // rst is high here; chop moves one cycle after rst rose and two before it falls
                SETTLE: begin
                    timer <= timer + 4'd1;
                    if (timer == 4'd0)
                        chop <= half;
                    if (timer == 4'(RESET_CYCLES - 1)) begin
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
                    count <= count + 8'd1;
                    if (last) begin
                        rst <= 1'b1;
                        timer <= '0;
                        if (half) begin
                            state <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            s <= sum;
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
