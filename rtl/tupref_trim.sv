// Production trim sequencer of the Tupref reference, driven by the tester's meter.
module tupref_trim (
    input  logic               clk,
    input  logic               rst_n,        // asynchronous, active low
    input  logic               start,
    input  logic               meas_valid,
    input  logic signed [21:0] meas_uv,      // VOUT - 1.200 V
    input  logic        [15:0] step_cycles,  // settling in trim mode
    input  logic        [23:0] wait_cycles,  // five filter time constants
    output logic        [5:0]  trim,
    output logic               trim_mode,
    output logic               meas_req,
    output logic               done,
    output logic               fail
);

    localparam logic [5:0]  MID_CODE  = 6'd32;
    localparam logic [5:0]  TOP_CODE  = 6'd63;
    localparam logic [21:0] LIMIT_UV  = 22'd3000;
    localparam logic [21:0] WORST_UV  = '1;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} state_t;
    typedef enum logic [1:0] {SEARCH, PAIR, NEIGHBOURS} phase_t;

    state_t      state;
    phase_t      phase;
    logic [23:0] count;        // settling cycles left
    logic [5:0]  code;         // search result so far
    logic [5:0]  bit_mask;     // bit under test
    logic [5:0]  centre;       // code kept in trim mode
    logic [5:0]  best_code;
    logic [21:0] best_uv;      // magnitude of best_code's error
    logic [1:0]  neighbour;    // 0 centre, 1 below, 2 above

    // READING MAGNITUDE
    // -2^21 has no positive twin in 22 bits, so the sign is extended before the negation.
    logic signed [22:0] reading;
    logic        [21:0] magnitude;
    logic               at_or_below;

    assign reading     = 23'(meas_uv);
    assign magnitude   = reading[22] ? 22'(-reading) : 22'(reading);
    assign at_or_below = reading <= 0;

    // NEIGHBOURS, CLAMPED
    logic has_below, has_above;

    assign has_below = centre != 6'd0;
    assign has_above = centre != TOP_CODE;

    // NEARER OF THE READING AND THE BEST SO FAR
    logic [5:0]  nearer_code;
    logic [21:0] nearer_uv;

    assign nearer_code = magnitude < best_uv ? trim : best_code;
    assign nearer_uv   = magnitude < best_uv ? magnitude : best_uv;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            phase     <= SEARCH;
            count     <= '0;
            code      <= '0;
            bit_mask  <= '0;
            centre    <= '0;
            best_code <= '0;
            best_uv   <= WORST_UV;
            neighbour <= '0;
            trim      <= MID_CODE;
            trim_mode <= 1'b0;
            meas_req  <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            case (state)

                IDLE: begin
                    if (start) begin
                        phase     <= SEARCH;
                        code      <= '0;
                        bit_mask  <= 6'b100000;
                        trim      <= 6'b100000;
                        trim_mode <= 1'b1;
                        count     <= 24'(step_cycles);
                        best_uv   <= WORST_UV;
                        done      <= 1'b0;
                        fail      <= 1'b0;
                        state     <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (count == '0) begin
                        meas_req <= 1'b1;
                        state    <= MEASURE;
                    end else begin
                        count <= count - 24'd1;
                    end
                end

                MEASURE: begin
                    if (meas_valid) begin
                        meas_req <= 1'b0;
                        state    <= SETTLE;
                        count    <= 24'(step_cycles);

                        case (phase)

                            // Keep the bit while VOUT is at or below the target.
                            SEARCH: begin
                                bit_mask <= bit_mask >> 1;
                                if (bit_mask == 6'b000001) begin
                                    trim  <= at_or_below ? trim : code;
                                    code  <= at_or_below ? trim : code;
                                    phase <= PAIR;
                                end else begin
                                    code <= at_or_below ? trim : code;
                                    trim <= (at_or_below ? trim : code) | (bit_mask >> 1);
                                end
                            end

                            // The search stops at the highest code below the target, so the
                            // code above is measured too and the nearer kept.
                            PAIR: begin
                                if (trim == code && trim != TOP_CODE) begin
                                    best_code <= nearer_code;
                                    best_uv   <= nearer_uv;
                                    trim      <= trim + 6'd1;
                                end else begin
                                    centre    <= nearer_code;
                                    trim      <= nearer_code;
                                    best_uv   <= WORST_UV;
                                    trim_mode <= 1'b0;
                                    neighbour <= 2'd0;
                                    count     <= wait_cycles;
                                    phase     <= NEIGHBOURS;
                                end
                            end

                            // Centre first, so that a tie keeps it; then below and above.
                            NEIGHBOURS: begin
                                best_code <= nearer_code;
                                best_uv   <= nearer_uv;
                                count     <= wait_cycles;

                                if (neighbour == 2'd0 && has_below) begin
                                    trim      <= centre - 6'd1;
                                    neighbour <= 2'd1;
                                end else if (neighbour != 2'd2 && has_above) begin
                                    trim      <= centre + 6'd1;
                                    neighbour <= 2'd2;
                                end else begin
                                    trim  <= nearer_code;
                                    fail  <= nearer_uv > LIMIT_UV;
                                    done  <= 1'b1;
                                    state <= IDLE;
                                end
                            end

                            default: phase <= SEARCH;

                        endcase
                    end
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
