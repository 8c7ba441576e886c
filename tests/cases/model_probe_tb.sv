`timescale 1ns / 1ps

module model_probe_tb;
    logic        CLK = 1'b0;
    logic [18:0] D = '0;
    logic [13:0] DIS = '0, MUXEN = '0;
    logic        OSCEN = 1'b0, OSC;
    real         IOUTP, IOUTN;
    bit          clock_on = 1'b1;

    always #2 if (clock_on) CLK = ~CLK;

    bp_dac_model model (
        .CLK(CLK), .D(D), .DIS(DIS), .MUXEN(MUXEN), .OSCEN(OSCEN), .OSC(OSC), .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    task automatic show(input string name, input real value);
        $display("%s = %.9g", name, value);
    endtask

    // D moves after a rising edge, the latch opens on the falling one, and the output is read settled.
    task automatic apply(input logic [18:0] pattern);
        @(posedge CLK);
        #0.1 D = pattern;
        @(negedge CLK);
        #0.01;
        wait (model.events == 0);
        #0.01;
    endtask

    // Rising OSC edges over a time; the mean period between the first and the last.
    task automatic ring(input real span, output int edges, output real period);
        real first, last;
        edges = 0;
        first = 0.0;
        last = 0.0;
        fork
            #(span);
            forever begin
                @(posedge OSC);
                if (edges == 0) first = $realtime;
                last = $realtime;
                edges++;
            end
        join_any
        disable fork;
        period = (edges > 1) ? (last - first) / (edges - 1) : 0.0;
    endtask

    // CASES
    initial begin
        string name;
        int    edges;
        real   period, t0, sum, sum2, x;
        if (!$value$plusargs("case=%s", name)) begin
            $display("ERROR no +case=NAME");
            $fatal(1);
        end
        #0.5;
        if (name == "static") begin
            apply(19'h00000);
            show("code0_p", IOUTP);
            show("code0_n", IOUTN);
            apply(19'h00001);
            show("h0_p", IOUTP);
            apply(19'h40000);
            show("b4_p", IOUTP);
            apply(19'h04000);
            show("b0_p", IOUTP);
            apply(19'h7ffff);
            show("all_p", IOUTP);
            show("all_n", IOUTN);
        end else if (name == "latch") begin
            // D moves while CLK is high and again before it falls: only the value at the fall counts.
            apply(19'h00000);
            @(posedge CLK);
            #0.5 D = 19'h00001;
            #1.0;
            show("high_p", IOUTP);
            D = 19'h00002;
            @(negedge CLK);
            #0.01 wait (model.events == 0);
            #0.01 show("fall_p", IOUTP);
            // while CLK is low the latch follows D at once
            #0.5 D = 19'h00004;
            #0.01 wait (model.events == 0);
            #0.01 show("low_p", IOUTP);
        end else if (name == "steer") begin
            apply(19'h00003);
            DIS = 14'h0001;
            #0.01 wait (model.events == 0);
            #0.01 show("dis_p", IOUTP);
            show("dis_n", IOUTN);
            DIS = 14'h0000;
            MUXEN = 14'h0004;
            #0.01 wait (model.events == 0);
            #0.01 show("mux_p", IOUTP);
            show("mux_n", IOUTN);
        end else if (name == "step") begin
            // All cells from N to P, read just after each CLK edge that follows the latching one.
            apply(19'h00000);
            @(posedge CLK);
            #0.1 D = 19'h7ffff;
            @(negedge CLK);
            t0 = $realtime;
            for (int k = 1; k <= 8; k++) begin
                @(CLK);
                #0.01;
                $display("rise_%0d = %.9g", k, IOUTP);
                $display("fall_%0d = %.9g", k, IOUTN);
            end
        end else if (name == "stopped") begin
            // The same step with the clock stopped low, so the latch passes D at once.
            apply(19'h00000);
            @(negedge CLK);
            clock_on = 1'b0;
            #1.0 D = 19'h7ffff;
            for (int k = 1; k <= 20; k++) begin
                #1.0;
                $display("p_%0d = %.9g", k, IOUTP);
            end
        end else if (name == "ring") begin
            MUXEN = 14'h0001;
            OSCEN = 1'b1;
            ring(1000.0, edges, period);
            show("one_edges", edges);
            show("one_period", period);
            MUXEN = 14'h0003;
            #1.0;
            ring(1000.0, edges, period);
            show("two_period", period);
            OSCEN = 1'b0;
            #1.0;
            ring(500.0, edges, period);
            show("off_edges", edges);
            OSCEN = 1'b1;
            MUXEN = 14'h0000;
            #1.0;
            ring(500.0, edges, period);
            show("none_edges", edges);
        end else if (name == "phase") begin
            // Cell 0 alone for 60 ns, then cells 0 and 1: the edge after the change comes when the
            // share of the half period already run is finished at the new rate.
            MUXEN = 14'h0001;
            OSCEN = 1'b1;
            t0 = $realtime;
            @(posedge OSC);
            show("first_rise", $realtime - t0);
            t0 = $realtime;
            #(model.half_period(model.mux_current()) * 0.5);
            MUXEN = 14'h0003;
            @(negedge OSC);
            show("fall_after", $realtime - t0);
        end else if (name == "draws") begin
            // Spread of half cell 0 and of the 1-LSB cell over 400 draws, as a share of the mean.
            for (int k = 0; k < 2; k++) begin
                sum = 0.0;
                sum2 = 0.0;
                for (int s = 0; s < 400; s++) begin
                    model.draw(1000 + 7919 * s);
                    x = (k == 0) ? model.cell_current[0] : model.cell_current[14];
                    sum += x;
                    sum2 += x * x;
                end
                x = sum / 400;
                show(k == 0 ? "h0_mean" : "b0_mean", x);
                show(k == 0 ? "h0_spread" : "b0_spread", $sqrt(sum2 / 400 - x * x) / x);
            end
            model.draw(5);
            x = model.cell_current[3];
            model.draw(5);
            show("same_seed_diff", model.cell_current[3] - x);
        end else begin
            $display("ERROR unknown case %s", name);
            $fatal(1);
        end
        $finish;
    end
endmodule
