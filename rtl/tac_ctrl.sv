// TAC conversion control

module tac_ctrl #(
    parameter int HOLD_CYCLES         = 4,
    parameter int DONE_CYCLES         = 2,
    parameter int SETTLE_CYCLES       = 4,
    parameter int RANGE_SETTLE_CYCLES = 128,
    parameter int PEDESTAL            = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rng,
    input  logic       stop,
    input  logic       trip,
    output logic       dis,
    output logic       arm,
    output logic       rst_req,
    output logic [7:0] code,
    output logic       valid
);

    // A stop first sampled within this many edges after the arming edge is discarded
    localparam int ARMING_EDGES = 3;

    localparam int COUNT_MAX = 511;
    localparam int CODE_MAX  = 255;

    localparam int LONGEST_WAIT = RANGE_SETTLE_CYCLES > SETTLE_CYCLES ? RANGE_SETTLE_CYCLES : SETTLE_CYCLES;
    localparam int TIMER_WIDTH  = $clog2(LONGEST_WAIT + 1);

    typedef enum logic [2:0] {
        ARMED,
        CHARGE,
        HOLD,
        RAMP,
        DONE,
        SETTLE
    } state_t;

    state_t                   state;
    logic [TIMER_WIDTH-1:0]   timer;
    logic [8:0]               count;
    logic                     range_settle;
    logic [1:0]               trip_sync;
    logic [1:0]               rng_sync;
    logic                     rng_applied;
    logic [1:0]               rng_primed;

    logic                     trip_seen;
    logic                     range_change;
    logic [TIMER_WIDTH-1:0]   settle_last;
    logic [7:0]               count_code;

    assign trip_seen    = trip_sync[1];
    assign range_change = rng_primed[1] && rng_sync[1] != rng_applied;
    assign settle_last  = range_settle ? TIMER_WIDTH'(RANGE_SETTLE_CYCLES - 1) : TIMER_WIDTH'(SETTLE_CYCLES - 1);

    // Subtract the pedestal and clamp
    always_comb begin
        if (count < 9'(PEDESTAL))
            count_code = 8'd0;
        else if (count > 9'(PEDESTAL + CODE_MAX))
            count_code = 8'(CODE_MAX);
        else
            count_code = 8'(count - 9'(PEDESTAL));
    end

    // Synchronise trip and rng
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trip_sync  <= 2'b00;
            rng_sync   <= 2'b00;
            rng_primed <= 2'b00;
        end else begin
            trip_sync  <= {trip_sync[0], trip};
            rng_sync   <= {rng_sync[0], rng};
            rng_primed <= {rng_primed[0], 1'b1};
        end
    end

    // Sequence one conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            timer        <= '0;
            count        <= '0;
            range_settle <= 1'b0;
            rng_applied  <= 1'b0;
            arm          <= 1'b0;
            dis          <= 1'b0;
            rst_req      <= 1'b1;
            code         <= 8'd0;
            valid        <= 1'b0;
        end else begin
            valid <= 1'b0;

            // Take the range found at reset as applied, so a release in range 1 needs no range settle
            if (!rng_primed[1])
                rng_applied <= rng_sync[0];

            if (range_change) begin
                // Abort from any state, since the bias needs time to follow the new range
                rng_applied  <= rng_sync[1];
                range_settle <= 1'b1;
                state        <= SETTLE;
                timer        <= '0;
                arm          <= 1'b0;
                dis          <= 1'b0;
                rst_req      <= 1'b1;
            end else begin
                unique case (state)
                    ARMED: begin
                        if (stop && timer < TIMER_WIDTH'(ARMING_EDGES)) begin
                            // Discard a trigger that may have met the arming edge
                            state   <= SETTLE;
                            timer   <= '0;
                            arm     <= 1'b0;
                            rst_req <= 1'b1;
                        end else if (stop) begin
                            state <= CHARGE;
                            arm   <= 1'b0;
                        end else if (timer < TIMER_WIDTH'(ARMING_EDGES)) begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // The trigger is not visible here, so CHARGE is the first stop sample and absorbs the second
                    CHARGE: begin
                        state <= HOLD;
                        timer <= '0;
                    end

                    HOLD: begin
                        if (timer == TIMER_WIDTH'(HOLD_CYCLES - 1)) begin
                            state <= RAMP;
                            count <= '0;
                            dis   <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    RAMP: begin
                        if (trip_seen || count == 9'(COUNT_MAX)) begin
                            state   <= DONE;
                            timer   <= '0;
                            dis     <= 1'b0;
                            rst_req <= 1'b1;
                            code    <= trip_seen ? count_code : 8'(CODE_MAX);
                            valid   <= 1'b1;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    DONE: begin
                        if (timer == TIMER_WIDTH'(DONE_CYCLES - 1)) begin
                            state <= SETTLE;
                            timer <= '0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    SETTLE: begin
                        // Restart while stop is high to avoid re-arming on a late stop
                        if (stop) begin
                            timer <= '0;
                        end else if (timer == settle_last) begin
                            state        <= ARMED;
                            timer        <= '0;
                            range_settle <= 1'b0;
                            arm          <= 1'b1;
                            rst_req      <= 1'b0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end
                endcase
            end
        end
    end

endmodule
