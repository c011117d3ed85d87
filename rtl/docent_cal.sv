`timescale 1ns / 1ps

module docent_cal #(
    parameter int ADC_BITS = 14,

    // 7 tau at the 20 kHz bandwidth floor, 7 / (2 pi 20 kHz) = 55.7 us, is 34.8 conversions of
    // 1.6 us (16 clocks). A conversion may have sampled one period before its adc_valid, so one
    // more is discarded: 35 + 1, and the 37th reading after a change is used.
    parameter int SETTLE_CONVERSIONS = 36,

    // 2 ms at 10 MHz
    parameter int HOLD_TIMEOUT_CYCLES = 20000
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       start,
    input  logic                       hold_ack,
    input  logic                       adc_valid,
    input  logic signed [ADC_BITS-1:0] adc_data,
    input  logic [2:0]                 gain,
    input  logic [2:0]                 fine,
    output logic                       hold_req,
    output logic [5:0]                 trim,
    output logic [2:0]                 cal_gain,
    output logic [2:0]                 cal_fine,
    output logic                       busy,
    output logic                       done,
    output logic                       fail
);

    localparam logic [5:0] MID = 6'd32;
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CONVERSIONS + 1);
    localparam int TIMER_WIDTH = $clog2(HOLD_TIMEOUT_CYCLES + 1);

    typedef enum logic [2:0] {IDLE, ACK_WAIT, SETTLE, DECIDE, ROUND, STORE} state_t;
    typedef enum logic {SAR, READ_LOW} phase_t;

    state_t state;
    phase_t phase;

    logic [1:0] ack_sync;
    logic       ack;

    logic [2:0] code;
    logic [5:0] kept;
    logic [5:0] bit_weight;
    logic [5:0] probe;
    logic [5:0] word;
    logic [SETTLE_WIDTH-1:0] conversions;
    logic [TIMER_WIDTH-1:0]  timer;
    logic signed [ADC_BITS-1:0] reading;
    logic signed [ADC_BITS-1:0] below;
    logic signed [ADC_BITS-1:0] above;
    logic [5:0] words [0:5];
    logic       calibrated;

    logic       negative;
    logic [5:0] sar_code;
    logic [2:0] gain_in_use;
    logic [ADC_BITS-1:0] below_magnitude, above_magnitude;

    // hold_ack comes from outside the ADC clock domain
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ack_sync <= 2'b00;
        else        ack_sync <= {ack_sync[0], hold_ack};
    assign ack = ack_sync[1];

    assign negative = reading[ADC_BITS-1];
    assign sar_code = negative ? probe : kept;
    assign below_magnitude = below[ADC_BITS-1] ? -below : below;
    assign above_magnitude = above[ADC_BITS-1] ? -above : above;
    assign gain_in_use = (gain > 3'd5) ? 3'd5 : gain;

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= SAR;
            code        <= 3'd0;
            kept        <= 6'd0;
            bit_weight  <= MID;
            probe       <= MID;
            word        <= MID;
            conversions <= '0;
            timer       <= '0;
            reading     <= '0;
            below       <= '0;
            above       <= '0;
            calibrated  <= 1'b0;
            hold_req    <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            for (int i = 0; i < 6; i++) words[i] <= MID;
        end else if (state == IDLE) begin
            if (start) begin
                calibrated <= 1'b0;
                hold_req   <= 1'b1;
                busy       <= 1'b1;
                done       <= 1'b0;
                fail       <= 1'b0;
                code       <= 3'd0;
                probe      <= MID;
                timer      <= '0;
                state      <= ACK_WAIT;
            end
        end else if (state == ACK_WAIT) begin
            if (ack) begin
                code        <= 3'd0;
                kept        <= 6'd0;
                bit_weight  <= MID;
                probe       <= MID;
                phase       <= SAR;
                conversions <= '0;
                state       <= SETTLE;
            end else if (timer == TIMER_WIDTH'(HOLD_TIMEOUT_CYCLES - 1)) begin
                hold_req <= 1'b0;
                busy     <= 1'b0;
                fail     <= 1'b1;
                state    <= IDLE;
            end else begin
                timer <= timer + 1'b1;
            end
        end else if (!ack) begin
            // a dropped hold_ack voids the readings: wait for it again and start over
            code  <= 3'd0;
            probe <= MID;
            timer <= '0;
            state <= ACK_WAIT;
        end else begin
            case (state)
                SETTLE:
                    if (adc_valid) begin
                        if (conversions == SETTLE_WIDTH'(SETTLE_CONVERSIONS)) begin
                            reading <= adc_data;
                            state   <= DECIDE;
                        end else begin
                            conversions <= conversions + 1'b1;
                        end
                    end

                DECIDE: begin
                    conversions <= '0;
                    state       <= SETTLE;
                    case (phase)
                        SAR: begin
                            kept <= sar_code;
                            if (negative) below <= reading;
                            else          above <= reading;

                            // c + 1 was read as the last probe that was not kept, and c
                            // as the last one kept, unless c is an end of the span
                            if (bit_weight != 6'd1) begin
                                bit_weight <= bit_weight >> 1;
                                probe      <= sar_code | (bit_weight >> 1);
                            end else if (sar_code == 6'd63) begin
                                word  <= 6'd63;
                                state <= STORE;
                            end else if (sar_code == 6'd0) begin
                                probe <= 6'd0;
                                phase <= READ_LOW;
                            end else begin
                                state <= ROUND;
                            end
                        end

                        default:
                            if (!negative) begin
                                word  <= 6'd0;
                                state <= STORE;
                            end else begin
                                below <= reading;
                                state <= ROUND;
                            end
                    endcase
                end

                // the smaller |Vod| of c and c + 1, a tie to c + 1
                ROUND: begin
                    word  <= (below_magnitude < above_magnitude) ? kept : kept + 6'd1;
                    state <= STORE;
                end

                STORE: begin
                    words[code] <= word;
                    if (code == 3'd5) begin
                        calibrated <= 1'b1;
                        hold_req   <= 1'b0;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end else begin
                        code        <= code + 3'd1;
                        kept        <= 6'd0;
                        bit_weight  <= MID;
                        probe       <= MID;
                        phase       <= SAR;
                        conversions <= '0;
                        state       <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // outputs to the amplifier's pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim     <= MID;
            cal_gain <= 3'd0;
            cal_fine <= 3'd0;
        end else if (busy) begin
            trim     <= probe;
            cal_gain <= code;
            cal_fine <= 3'd0;
        end else begin
            trim     <= calibrated ? words[gain_in_use] : MID;
            cal_gain <= gain;
            cal_fine <= fine;
        end
    end

endmodule
