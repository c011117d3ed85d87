`timescale 1ns / 1ps

// the ADC's side of docent_cal in the cal_sim testbench: its 10 MHz clock and a conversion
// every 16 clocks (625 kS/s); the quantiser and its sampling flip-flops are in the deck, which
// samples Vod at every multiple of 1.6 us, the falling edge after count returns to 0
module cal_top (
    input  logic              rst_n,
    input  logic              start,
    input  logic              hold_ack,
    input  logic signed [13:0] adc_data,
    input  logic [2:0]        gain,
    input  logic [2:0]        fine,
    output logic              hold_req,
    output logic [5:0]        trim,
    output logic [2:0]        cal_gain,
    output logic [2:0]        cal_fine,
    output logic              busy,
    output logic              done,
    output logic              fail
);

    logic       clk = 1'b0;
    logic [3:0] count = 4'd0;
    logic       adc_valid;

    always #50 clk = ~clk;

    always @(posedge clk) count <= count + 4'd1;

    assign adc_valid = (count == 4'd15);

    docent_cal cal (
        .clk, .rst_n, .start, .hold_req, .hold_ack, .adc_valid, .adc_data, .gain, .fine,
        .trim, .cal_gain, .cal_fine, .busy, .done, .fail
    );

endmodule
