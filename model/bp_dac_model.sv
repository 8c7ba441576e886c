// Real-number model of the Bucket-Pair analog core and its measuring ring.
`timescale 1ns / 1ps

module bp_dac_model (
    input  logic        CLK,
    input  logic [18:0] D,        // D[13:0] half cells, D[14] the 1-LSB cell to D[18] the 16-LSB cell
    input  logic [13:0] DIS,
    input  logic [13:0] MUXEN,
    input  logic        OSCEN,
    output logic        OSC,
    output real         IOUTP,    // current in each side's load, A (the output sits rload * I below VDD)
    output real         IOUTN
);
    localparam int CELLS = 19;
    localparam int HALF = 14;
    localparam int TABLE = 1024;
    localparam int EVENTS = 64;

    // PARAMETERS
    real cell_sys [CELLS];        // systematic cell currents, A
    real sigma_unit;              // relative sigma of one unit's current
    int  seed;
    real gout;                    // relative change of a cell's current per volt across its output
    real rload;
    real ring_t0, ring_i0, ring_s;
    int  ring_stop;
    real step;                    // the step tables' time step, ns
    int  rise_n, fall_n;
    real rise [TABLE];
    real fall [TABLE];
    bit  ready = 0;
    event moved, ring_wake;

    function automatic int units(input int k);
        return (k < HALF) ? 16 : (1 << (k - HALF));
    endfunction

    // PARAMETER FILE
    // One "key values" line each, all keys required, "#" starts a comment line:
    //   cells_ua   19 systematic cell currents in uA, in D order (h0..h13, then b0 = 1 LSB .. b4 = 16 LSB)
    //   sigma_unit relative sigma of one unit's current (0 gives exactly the cells above)
    //   seed       mismatch seed of the first draw
    //   gout_per_v relative change of a cell's current per volt that its output falls below VDD
    //   rload_ohm  load of each side to VDD
    //   ring       T0_ns I0_uA S: the ring's period T = T0 * (I / I0) ** -S at the mux current I
    //   ring_stop  1 holds OSC low whatever the mux current
    //   step_ps    time step of the two step responses
    //   rise       N, then N samples of a side's normalised current after a cell switches onto it
    //   fall       N, then N samples of a side's normalised current after a cell leaves it
    // A step response starts at the CLK edge that opens the drivers' latches and is 1 after its table.
    function automatic void fail(input string what);
        $display("ERROR bp_dac_model: %s", what);
        $fatal(1);
    endfunction

    function automatic real number(input int fd, input string key);
        real v;
        if ($fscanf(fd, "%f", v) != 1) fail({"a number is missing or garbled after ", key});
        return v;
    endfunction

    task automatic read_table(input int fd, input string key);
        real v;
        int  n;
        v = number(fd, key);
        n = $rtoi(v);
        if (n < 2 || n > TABLE || n != v) fail({key, ": the table length must be a whole number, 2 to 1024"});
        for (int i = 0; i < n; i++) begin
            if (key == "rise") rise[i] = number(fd, key);
            else               fall[i] = number(fd, key);
        end
        if (key == "rise") rise_n = n;
        else               fall_n = n;
    endtask

    task automatic read_parameters(input string path);
        int           fd, found;
        string        key, rest;
        logic [255:0] word;       // $fscanf's %s fills a vector, not a string
        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        found = 0;
        while ($fscanf(fd, "%s", word) == 1) begin
            key = $sformatf("%0s", word);
            if (key.substr(0, 0) == "#") begin
                void'($fgets(rest, fd));
                continue;
            end
            if (key == "cells_ua") begin
                for (int k = 0; k < CELLS; k++) cell_sys[k] = 1e-6 * number(fd, key);
                found |= 1;
            end else if (key == "sigma_unit") begin
                sigma_unit = number(fd, key);
                found |= 2;
            end else if (key == "seed") begin
                seed = $rtoi(number(fd, key));
                found |= 4;
            end else if (key == "gout_per_v") begin
                gout = number(fd, key);
                found |= 8;
            end else if (key == "rload_ohm") begin
                rload = number(fd, key);
                found |= 16;
            end else if (key == "ring") begin
                ring_t0 = number(fd, key);
                ring_i0 = 1e-6 * number(fd, key);
                ring_s  = number(fd, key);
                found |= 32;
            end else if (key == "ring_stop") begin
                ring_stop = $rtoi(number(fd, key));
                found |= 64;
            end else if (key == "step_ps") begin
                step = 1e-3 * number(fd, key);
                found |= 128;
            end else if (key == "rise") begin
                read_table(fd, key);
                found |= 256;
            end else if (key == "fall") begin
                read_table(fd, key);
                found |= 512;
            end else begin
                fail({path, ": unknown key ", key});
            end
        end
        $fclose(fd);
        if (found != 1023) fail($sformatf("%s: keys missing (found mask %0d of 1023)", path, found));
        for (int k = 0; k < CELLS; k++) if (!(cell_sys[k] > 0.0)) fail("every cell current must be positive");
        if (sigma_unit < 0.0 || sigma_unit > 0.2) fail("sigma_unit must lie in 0 to 0.2");
        if (gout < 0.0 || gout > 1.0 || rload <= 0.0) fail("gout_per_v must lie in 0 to 1 and rload_ohm above 0");
        if (!(ring_t0 > 0.0) || !(ring_i0 > 0.0) || !(ring_s > 0.0)) fail("ring: T0, I0 and S must be positive");
        if (!(step > 0.0)) fail("step_ps must be positive");
    endtask

    // CELL CURRENTS
    // Unit u of cell k carries cell_sys[k] / units(k) * (1 + sigma_unit * z), z drawn in D order.
    real cell_current [CELLS];

    task automatic draw(input int draw_seed);
        int  s;
        real z;
        s = draw_seed;
        for (int k = 0; k < CELLS; k++) begin
            cell_current[k] = 0.0;
            for (int u = 0; u < units(k); u++) begin
                z = $dist_normal(s, 0, 1000000) * 1e-6;
                cell_current[k] += cell_sys[k] / units(k) * (1.0 + sigma_unit * z);
            end
        end
        restart();
    endtask

    // LATCHES AND STEERING
    // The latches follow D while CLK is low and hold while it is high. DIS acts after the latch and
    // takes a cell off both sides; MUXEN sends the cell's current to the ring instead. An unknown
    // input bit counts as low.
    logic [18:0] q;

    always @(CLK or D) if (CLK !== 1'b1) q = D;

    function automatic int side(input int k);    // 1 IOUTP, -1 IOUTN, 0 neither
        if (k < HALF && (DIS[k] === 1'b1 || MUXEN[k] === 1'b1)) return 0;
        return (q[k] === 1'b1) ? 1 : -1;
    endfunction

    // OUTPUT
    // Each change of the cells' sides is an event e at t_e: the currents that arrive on a side (up)
    // follow the rise table and those that leave it (down) the fall table,
    //   I~(t) = base + sum_e (up_e * rise(t - t_e) - down_e * fall(t - t_e)),
    // and the load voltage takes each cell's current down by its output conductance:
    //   I = I~ * (1 - gout * rload * I)  =>  I = I~ / (1 + gout * rload * I~).
    int  now_side [CELLS];
    real base_p, base_n;
    real ev_t [EVENTS];
    real up_p [EVENTS], down_p [EVENTS], up_n [EVENTS], down_n [EVENTS];
    int  events;
    real span;                    // length of the longer table, ns

    // Linear between samples: rise (up = 1) or fall (up = 0) at t after the event.
    function real response(input real t, input bit up);
        real x;
        int  i;
        if (t <= 0.0) return 0.0;
        x = t / step;
        i = $rtoi(x);
        if (up) begin
            if (i >= rise_n - 1) return 1.0;
            return rise[i] + (x - i) * (rise[i + 1] - rise[i]);
        end
        if (i >= fall_n - 1) return 1.0;
        return fall[i] + (x - i) * (fall[i + 1] - fall[i]);
    endfunction

    function real loaded(input real i);
        return i / (1.0 + gout * rload * i);
    endfunction

    task refresh();
        real t, ip, in_;
        int  kept;
        t = $realtime;
        kept = 0;
        for (int e = 0; e < events; e++) begin
            if (t - ev_t[e] > span) begin
                base_p += up_p[e] - down_p[e];
                base_n += up_n[e] - down_n[e];
            end else begin
                ev_t[kept] = ev_t[e];
                up_p[kept] = up_p[e]; down_p[kept] = down_p[e];
                up_n[kept] = up_n[e]; down_n[kept] = down_n[e];
                kept++;
            end
        end
        events = kept;
        ip = base_p;
        in_ = base_n;
        for (int e = 0; e < events; e++) begin
            ip  += up_p[e] * response(t - ev_t[e], 1) - down_p[e] * response(t - ev_t[e], 0);
            in_ += up_n[e] * response(t - ev_t[e], 1) - down_n[e] * response(t - ev_t[e], 0);
        end
        IOUTP = loaded(ip);
        IOUTN = loaded(in_);
    endtask

    task automatic steer();
        real a_p, d_p, a_n, d_n;
        int  s;
        a_p = 0.0; d_p = 0.0; a_n = 0.0; d_n = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            s = side(k);
            if (s != now_side[k]) begin
                if (now_side[k] == 1)  d_p += cell_current[k];
                if (now_side[k] == -1) d_n += cell_current[k];
                if (s == 1)  a_p += cell_current[k];
                if (s == -1) a_n += cell_current[k];
                now_side[k] = s;
            end
        end
        if (a_p == 0.0 && d_p == 0.0 && a_n == 0.0 && d_n == 0.0) return;
        refresh();
        if (events == EVENTS) fail("more switching events inside one step response than the model keeps");
        ev_t[events] = $realtime;
        up_p[events] = a_p; down_p[events] = d_p;
        up_n[events] = a_n; down_n[events] = d_n;
        events++;
        refresh();
        -> moved;
    endtask

    // Settled state for the present D, DIS and MUXEN, with no event pending.
    task automatic restart();
        base_p = 0.0;
        base_n = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            now_side[k] = side(k);
            if (now_side[k] == 1)  base_p += cell_current[k];
            if (now_side[k] == -1) base_n += cell_current[k];
        end
        events = 0;
        refresh();
        -> ring_wake;
    endtask

    always @(q or DIS or MUXEN) if (ready) steer();

    // The outputs are recomputed at each event and at every CLK edge while a response is moving, and
    // once more when the last response has ended, so that they settle with the clock stopped too.
    // Recomputing them on the table's grid instead made a static sweep 20 times as slow.
    always @(CLK) if (events > 0) refresh();

    always begin
        @(moved);
        while (events > 0) begin
            #(ev_t[events - 1] + span - $realtime + 0.001);
            refresh();
        end
    end

    // RING
    // The half period is T(I) / 2 at the mux current I. The share of a half period already run is
    // kept when I changes, so a change of cell moves the next edge, not the phase. No current, OSCEN
    // low or ring_stop holds OSC low.
    real  half_done;              // share of the present half period already run
    real  t_mark;

    always @(MUXEN or OSCEN) -> ring_wake;

    function automatic real mux_current();
        real i = 0.0;
        for (int k = 0; k < HALF; k++) if (MUXEN[k] === 1'b1) i += cell_current[k];
        return i;
    endfunction

    function automatic real half_period(input real i);
        return 0.5 * ring_t0 * ((i / ring_i0) ** (-ring_s));
    endfunction

    always begin
        real i, h, t_edge;
        if (!ready) @(ring_wake);
        i = mux_current();
        if (OSCEN !== 1'b1 || ring_stop != 0 || !(i > 0.0)) begin
            OSC = 1'b0;
            half_done = 0.0;
            @(ring_wake);
        end else begin
            h = half_period(i);
            t_mark = $realtime;
            t_edge = t_mark + (1.0 - half_done) * h;
            fork
                #(t_edge - t_mark);
                @(ring_wake);
            join_any
            disable fork;
            // The wait is rounded to the 1 ps time precision: an edge within 1 ps is due.
            if ($realtime >= t_edge - 0.001) begin
                OSC = ~OSC;
                half_done = 0.0;
            end else begin
                half_done += ($realtime - t_mark) / h;
            end
        end
    end

    // START
    initial begin
        string path;
        OSC = 1'b0;
        half_done = 0.0;
        if (!$value$plusargs("model_params=%s", path)) fail("no +model_params=FILE");
        read_parameters(path);
        span = step * ((rise_n > fall_n) ? rise_n : fall_n);
        q = D;
        draw(seed);
        ready = 1;
        -> ring_wake;
    end
endmodule
