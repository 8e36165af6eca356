// ----------------------------------------------------------------------
// annec_cal.sv    Offset trim search with majority voting
// ----------------------------------------------------------------------

module annec_cal #(
    parameter int SETTLE = 8,
    parameter int GAP    = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       half,
    output logic       ckc,
    output logic       done
);

    localparam int LONGEST = (SETTLE > GAP) ? SETTLE : GAP;
    localparam int WIDTH   = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {IDLE, WAITING, STROBE} state_t;

    state_t             state;
    logic [2:0]         bit_index;
    logic [WIDTH-1:0]   count;
    logic [1:0]         decisions;
    logic [1:0]         votes;
    logic               majority;

    // Two votes of three clear the bit
    assign majority = (votes + {1'b0, cmp}) >= 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            trim      <= 6'b100000;
            half      <= 1'b0;
            ckc       <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd5;
            count     <= '0;
            decisions <= '0;
            votes     <= '0;
        end else begin
            case (state)

                // Wait for start
                IDLE: begin
                    if (start) begin
                        state     <= WAITING;
                        trim      <= 6'b100000;
                        half      <= 1'b1;
                        done      <= 1'b0;
                        bit_index <= 3'd5;
                        count     <= '0;
                        decisions <= '0;
                        votes     <= '0;
                    end
                end

                // The first strobe of a bit waits SETTLE cycles for the
                // channel, and the next ones start GAP cycles apart.
                WAITING: begin
                    if (count == ((decisions == 2'd0) ? WIDTH'(SETTLE - 1) : WIDTH'(GAP - 1))) begin
                        state <= STROBE;
                        ckc   <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Comparator evaluates while ckc is high, and its latch
                // still holds the decision when ckc falls on this edge.
                STROBE: begin
                    ckc <= 1'b0;
                    if (decisions == 2'd2) begin
                        decisions <= '0;
                        votes     <= '0;
                        count     <= '0;
                        if (majority)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            half  <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state                  <= WAITING;
                            bit_index              <= bit_index - 1'b1;
                            trim[bit_index - 1'b1] <= 1'b1;
                        end
                    end else begin
                        state     <= WAITING;
                        decisions <= decisions + 1'b1;
                        votes     <= votes + {1'b0, cmp};
                        count     <= WIDTH'(1);
                    end
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
