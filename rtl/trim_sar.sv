// Successive-approximation trim search on the comparator output, MSB first.
// Each bit takes five TCK cycles: PRESET forces the comparator into the OK state while the
// trial code settles, then a four-cycle decision window ends with OK sampled, and OK still
// high keeps the bit. The found code is then shifted out on TDO, MSB first, and DONE rises.
// TM low holds the logic in reset with every output at 0.
module trim_sar (
    input  logic       tck,
    input  logic       tm,
    input  logic       cmp,
    output logic       preset,
    output logic [4:0] sar,
    output logic       tdo,
    output logic       done
);

    localparam logic [2:0] LAST_PHASE = 3'd4;

    typedef enum logic [1:0] {IDLE, DECIDE, SHIFT, FINISHED} state_t;

    state_t     state;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic [2:0] shift_index;
    logic [4:0] kept;

    // trial bit dropped when OK has fallen
    always_comb begin
        kept = sar;
        if (!cmp) kept[bit_index] = 1'b0;
    end

    always_ff @(posedge tck or negedge tm) begin
        if (!tm) begin
            state       <= IDLE;
            phase       <= '0;
            bit_index   <= 3'd4;
            shift_index <= '0;
            sar         <= '0;
            preset      <= 1'b0;
            tdo         <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state     <= DECIDE;
                    phase     <= '0;
                    bit_index <= 3'd4;
                    sar       <= 5'b10000;
                    preset    <= 1'b1;
                end

                DECIDE: begin
                    if (phase == LAST_PHASE) begin
                        if (bit_index == 3'd0) begin
                            state       <= SHIFT;
                            sar         <= kept;
                            tdo         <= kept[4];
                            shift_index <= 3'd3;
                            preset      <= 1'b0;
                        end else begin
                            sar                   <= kept;
                            sar[bit_index - 3'd1] <= 1'b1;
                            bit_index             <= bit_index - 3'd1;
                            phase                 <= '0;
                            preset                <= 1'b1;
                        end
                    end else begin
                        phase  <= phase + 3'd1;
                        preset <= 1'b0;
                    end
                end

                SHIFT: begin
                    tdo <= sar[shift_index];
                    if (shift_index == 3'd0) state <= FINISHED;
                    else shift_index <= shift_index - 3'd1;
                end

                FINISHED: begin
                    done <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
