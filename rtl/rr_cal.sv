// Power-up offset trim search and soft-start sequencer for the ROWAN-RAIL regulator.
module rr_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       ss_rel,
    output logic       ss_byp,
    output logic       ready,
    output logic       sense_en   // calibration replica on, settle and search only
);

    localparam logic [6:0] SETTLE_LAST    = 7'd9;   // 10 cycles
    // 3 cycles a bit: from a rail, the OTA output needs 1.3 to 1.4 us to reach the inverter's trip on a
    // residual of one LSB at ss_cold, which a 2-cycle bit did not give it
    localparam logic [6:0] BIT_LAST       = 7'd2;
    localparam logic [6:0] SOFTSTART_LAST = 7'd63;  // 64 cycles

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        SOFTSTART,
        DONE
    } state_t;

    state_t     state;
    logic [6:0] count;
    logic [2:0] bit_index;
    logic       compare_edge;

    // SEARCH counts the cycles of each bit and reads the inverter on the last
    assign compare_edge = (count == BIT_LAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= 6'b100000;
            cal       <= 1'b1;
            ss_rel    <= 1'b0;
            ss_byp    <= 1'b0;
            ready     <= 1'b0;
            sense_en  <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    sense_en <= 1'b1;
                    if (count == SETTLE_LAST) begin
                        count <= '0;
                        state <= SEARCH;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                SEARCH: begin
                    if (!compare_edge) begin
                        count <= count + 7'd1;
                    end else begin
                        count           <= '0;
                        trim[bit_index] <= cmp;
                        if (bit_index == 3'd0) begin
                            cal      <= 1'b0;
                            sense_en <= 1'b0;
                            ss_rel   <= 1'b1;
                            state  <= SOFTSTART;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end
                end

                SOFTSTART: begin
                    if (count == SOFTSTART_LAST) begin
                        ss_byp <= 1'b1;
                        ready  <= 1'b1;
                        state  <= DONE;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
