// Watchdog model for the testbenches

`timescale 1ns / 1ps

// Behaviour of analog/watchdog.spice for the logic benches only: while busy is high, a tick
// edge restarts the timer, and trip_ns without one sets fault until rst_n goes low.
module tb_watchdog #(
    parameter real TRIP_NS = 1500.0
) (
    input  logic tick,
    input  logic busy,
    input  logic rst_n,
    output logic fault
);

    real trip_ns = TRIP_NS;

    initial fault = 1'b0;

    always @(rst_n) if (rst_n !== 1'b1) fault = 1'b0;

    always begin
        wait (busy === 1'b1 && rst_n === 1'b1);
        fork : timer
            begin
                #(trip_ns);
                if (busy === 1'b1 && rst_n === 1'b1) fault = 1'b1;
            end
            @(tick or busy or rst_n);
        join_any
        disable timer;
    end

endmodule
