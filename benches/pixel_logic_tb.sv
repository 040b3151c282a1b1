// =============================================================================
// pixel_logic_tb.sv  self-checking testbench of two chained pixels
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Behavioural ring
// -----------------------------------------------------------------------------

// Runs while en is high, first rising edge half a period after en rises.
// By default a stop completes the high phase and leaves clk low, and late
// adds that many full periods after the fall of en. With cut set, the fall
// of en cuts the high phase short, and a glitch width above zero leaves one
// short pulse after a stop in the low phase. Both stand for what an
// asynchronous stop can leave.
module ring (
    input  logic en,
    output logic clk
);
    realtime period = 5.0;
    int      late   = 0;
    bit      cut    = 1'b0;
    realtime glitch = 0.0;
    int      edges  = 0;
    int      runts  = 0;
    int      extra;

    logic    phase  = 1'b0;
    logic    tail   = 1'b0;
    realtime rise   = 0.0;
    realtime fell   = -1.0;

    assign clk = (phase & (en | ~cut)) | tail;

    always @(negedge en) fell = $realtime;

    always begin
        wait (en === 1'b1);
        extra = late;
        forever begin
            #(period / 2);
            if (en === 1'b1)
                extra = late;
            else if (extra > 0)
                extra--;
            else begin
                if (glitch > 0.0 && fell > rise + period / 2) begin
                    tail = 1'b1;
                    runts++;
                    #(glitch) tail = 1'b0;
                end
                break;
            end
            phase = 1'b1;
            rise  = $realtime;
            #(period / 2);
            phase = 1'b0;
            if (cut && fell > rise)
                runts++;
            else
                edges++;
        end
    end
endmodule

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------

module pixel_logic_tb;

    localparam realtime PERIOD_A = 5.0;
    localparam realtime PERIOD_B = 2.7;
    localparam realtime RD_HALF  = 10.0;
    localparam realtime GUARD    = 30.0;
    localparam realtime SETTLE   = 50.0;
    localparam realtime LIMIT    = 2.0e6;
    localparam int      WORD     = 17;
    localparam int      CHAIN    = 2 * WORD;
    localparam int      FULL     = 1023;

    // configuration words: {mode, mask, tp_en, trim[3:0]}
    localparam logic [6:0] CONFIG_RESET = 7'b0100000;

    // unknown until the power-up reset
    logic       shutter   = 1'bx;
    logic       rd_clk    = 1'bx;
    logic       cfg_load  = 1'bx;
    logic       rst_n     = 1'bx;
    logic       column_in = 1'bx;
    logic [1:0] hit       = 2'bxx;
    wire  [1:0] clk;
    wire  [1:0] en;
    wire        link;
    wire        column_out;
    wire  [3:0] trim_first, trim_second;
    wire        tp_en_first, tp_en_second;
    wire        mask_first, mask_second;

    int     failures = 0;
    int     checks   = 0;
    integer seed     = 1729;

    logic [6:0] shadow_model [2];
    logic [6:0] live_model   [2];

    // -------------------------------------------------------------------------
    // Two pixels on one chain
    // -------------------------------------------------------------------------

    // first drives the column's output, so its word arrives first
    pixel_logic first (
        .hit(hit[0]), .clk(clk[0]), .en(en[0]), .shutter(shutter),
        .rd_clk(rd_clk), .cfg_load(cfg_load), .rst_n(rst_n),
        .chain_in(link), .chain_out(column_out),
        .trim(trim_first), .tp_en(tp_en_first), .mask(mask_first)
    );

    pixel_logic second (
        .hit(hit[1]), .clk(clk[1]), .en(en[1]), .shutter(shutter),
        .rd_clk(rd_clk), .cfg_load(cfg_load), .rst_n(rst_n),
        .chain_in(column_in), .chain_out(link),
        .trim(trim_second), .tp_en(tp_en_second), .mask(mask_second)
    );

    ring ring_first  (.en(en[0]), .clk(clk[0]));
    ring ring_second (.en(en[1]), .clk(clk[1]));

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    int en_rises [2];
    int en_rises_closed [2];

    always @(posedge en[0]) begin
        en_rises[0]++;
        if (shutter !== 1'b1) en_rises_closed[0]++;
    end

    always @(posedge en[1]) begin
        en_rises[1]++;
        if (shutter !== 1'b1) en_rises_closed[1]++;
    end

    // any unknown output after the first reset is a failure
    bit  watch_known = 1'b0;
    wire [17:0] outputs = {en, link, column_out, trim_first, trim_second,
                           tp_en_first, tp_en_second, mask_first, mask_second};

    always @(outputs)
        if (watch_known && unknown(outputs)) begin
            failures++;
            $display("FAIL %0.3f ns: unknown output %b", $realtime, outputs);
        end

    initial begin
        #(LIMIT);
        failures++;
        $display("FAIL %0.3f ns: watchdog, the bench did not finish", $realtime);
        summary();
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    task automatic summary;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Icarus 13 gets $isunknown of a concatenation wrong
    function automatic bit unknown(input logic [CHAIN-1:0] value);
        unknown = (^value) === 1'bx;
    endfunction

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
    endfunction

    function automatic logic [6:0] config_word(input logic mode, input logic mask,
                                               input logic tp_en, input logic [3:0] trim);
        config_word = {mode, mask, tp_en, trim};
    endfunction

    function automatic logic [5:0] live_seen(input int pixel);
        live_seen = pixel == 0 ? {mask_first, tp_en_first, trim_first}
                               : {mask_second, tp_en_second, trim_second};
    endfunction

    function automatic int ring_edges(input int pixel);
        ring_edges = pixel == 0 ? ring_first.edges : ring_second.edges;
    endfunction

    function automatic realtime ring_period(input int pixel);
        ring_period = pixel == 0 ? ring_first.period : ring_second.period;
    endfunction

    function automatic int distance(input int a, input int b);
        distance = a > b ? a - b : b - a;
    endfunction

    task automatic set_rings(input realtime period_first, input realtime period_second,
                             input int late, input bit cut, input realtime glitch);
        ring_first.period  = period_first;
        ring_second.period = period_second;
        ring_first.late    = late;
        ring_second.late   = late;
        ring_first.cut     = cut;
        ring_second.cut    = cut;
        ring_first.glitch  = glitch;
        ring_second.glitch = glitch;
    endtask

    task automatic open_shutter;
        ring_first.edges  = 0;
        ring_second.edges = 0;
        ring_first.runts  = 0;
        ring_second.runts = 0;
        en_rises[0] = 0;
        en_rises[1] = 0;
        shutter = 1'b1;
    endtask

    task automatic pulse_hit(input int pixel, input realtime delay, input realtime width);
        if (width > 0.0) begin
            #(delay);
            hit[pixel] = 1'b1;
            #(width);
            hit[pixel] = 1'b0;
        end
    endtask

    task automatic strobe;
        #(RD_HALF) cfg_load = 1'b1;
        #(RD_HALF) cfg_load = 1'b0;
        if (!shutter) begin
            live_model[0] = shadow_model[0];
            live_model[1] = shadow_model[1];
        end
        #(RD_HALF);
    endtask

    task automatic check_live(input string when);
        for (int pixel = 0; pixel < 2; pixel++)
            check(live_seen(pixel) === live_model[pixel][5:0],
                  $sformatf("%s: pixel %0d shows configuration %b, expected %b",
                            when, pixel, live_seen(pixel), live_model[pixel][5:0]));
    endtask

    // The first rd_clk pulse after the shutter's fall or a reset only hands
    // the counter over to the chain.
    bit handed_over = 1'b0;

    always @(posedge shutter or negedge rst_n) handed_over = 1'b0;

    // Shifts the column by up to CHAIN bits after the guard time and, when
    // due, the hand-over pulse. The shadow words to load go in, the words already in
    // the chain come out, and the live configuration is checked at every edge.
    task automatic shift_chain(input logic [6:0] load_first, input logic [6:0] load_second,
                               output logic [16:0] word_first, output logic [16:0] word_second,
                               input int bits);
        logic [CHAIN-1:0] in_word;
        logic [CHAIN-1:0] out_word;

        in_word  = {10'b0, load_first, 10'b0, load_second};
        out_word = 'x;
        #(GUARD);
        if (!handed_over) begin
            rd_clk = 1'b1;
            #(RD_HALF) rd_clk = 1'b0;
            handed_over = 1'b1;
        end
        for (int k = CHAIN - 1; k >= CHAIN - bits; k--) begin
            #(RD_HALF / 2);
            out_word[k] = column_out;
            column_in   = in_word[k];
            #(RD_HALF / 2) rd_clk = 1'b1;
            #(RD_HALF) rd_clk = 1'b0;
            check_live($sformatf("shift edge %0d", CHAIN - k));
        end
        #(RD_HALF) column_in = 1'b0;
        word_first  = out_word[CHAIN-1:WORD];
        word_second = out_word[WORD-1:0];
        if (bits == CHAIN) begin
            shadow_model[0] = load_first;
            shadow_model[1] = load_second;
        end
    endtask

    // Reads both counts and puts the same shadow words back.
    task automatic readout(output int count_first, output int count_second);
        logic [16:0] word_first, word_second;
        logic [6:0]  shadow_first, shadow_second;

        shadow_first  = shadow_model[0];
        shadow_second = shadow_model[1];
        shift_chain(shadow_first, shadow_second, word_first, word_second, CHAIN);
        check(word_first[6:0] === shadow_first,
              $sformatf("pixel 0 shadow word %b, expected %b", word_first[6:0], shadow_first));
        check(word_second[6:0] === shadow_second,
              $sformatf("pixel 1 shadow word %b, expected %b", word_second[6:0], shadow_second));
        check(!unknown({word_first, word_second}), $sformatf("unknown bit in the chain: %b %b", word_first, word_second));
        check(en_rises_closed[0] == 0 && en_rises_closed[1] == 0, "en rose while the shutter was closed");
        count_first  = word_first[16:7];
        count_second = word_second[16:7];
    endtask

    task automatic load_config(input logic [6:0] config_first, input logic [6:0] config_second);
        logic [16:0] word_first, word_second;

        shift_chain(config_first, config_second, word_first, word_second, CHAIN);
        check_live("configuration shifted, before the strobe");
        strobe();
        check_live("configuration loaded");
    endtask

    // Count of a ToT frame against the ring's edges and against the width of
    // en's window, one either way.
    task automatic check_tot(input string name, input int pixel, input int count, input realtime window);
        int expected;

        expected = $rtoi(window / ring_period(pixel) + 0.5);
        check(distance(count, ring_edges(pixel)) <= 1,
              $sformatf("%s: pixel %0d read %0d, the ring made %0d edges", name, pixel, count, ring_edges(pixel)));
        check(distance(count, expected) <= 1,
              $sformatf("%s: pixel %0d read %0d, expected %0d from a %0.2f ns window",
                        name, pixel, count, expected, window));
    endtask

    task automatic tot_frame(input string name, input realtime delay_first, input realtime width_first,
                             input realtime delay_second, input realtime width_second);
        int count_first, count_second;

        open_shutter();
        fork
            pulse_hit(0, delay_first, width_first);
            pulse_hit(1, delay_second, width_second);
        join
        #(SETTLE) shutter = 1'b0;
        readout(count_first, count_second);
        check_tot(name, 0, count_first, width_first);
        check_tot(name, 1, count_second, width_second);
    endtask

    task automatic reset_pulse;
        rst_n = 1'b0;
        #(RD_HALF);
        rst_n = 1'b1;
        shadow_model[0] = '0;
        shadow_model[1] = '0;
        live_model[0]   = CONFIG_RESET;
        live_model[1]   = CONFIG_RESET;
        #(RD_HALF);
    endtask

    // Outputs right after a reset, then the whole chain, which must be zero.
    task automatic check_reset(input string state);
        int count_first, count_second;

        check(!unknown(outputs), $sformatf("reset while %s: unknown output %b", state, outputs));
        check(en === 2'b00, $sformatf("reset while %s: en is %b", state, en));
        check(column_out === 1'b0 && link === 1'b0, $sformatf("reset while %s: the chain outputs are not 0", state));
        check_live($sformatf("reset while %s", state));
        wait (hit === 2'b00);
        shutter = 1'b0;
        readout(count_first, count_second);
        check(count_first == 0 && count_second == 0,
              $sformatf("reset while %s: counts %0d and %0d, expected 0", state, count_first, count_second));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    logic [6:0] config_first, config_second;
    logic [16:0] word_first, word_second;
    int count_first, count_second;

    initial begin
        // power-up reset
        #(SETTLE);
        {shutter, rd_clk, cfg_load, column_in, hit} = '0;
        reset_pulse();
        watch_known = 1'b1;
        check_reset("idle after power-up");

        // configuration shift, live only at the strobe
        config_first  = config_word(1'b0, 1'b0, 1'b1, 4'd5);
        config_second = config_word(1'b0, 1'b0, 1'b0, 4'd10);
        load_config(config_first, config_second);

        // time over threshold at two ring periods
        set_rings(PERIOD_A, PERIOD_A, 0, 1'b0, 0.0);
        tot_frame("period A", 100.0, 1000.0, 150.0, 237.3);
        tot_frame("period A, short", 20.0, 3.0, 40.0, 12.6);
        for (int frame = 0; frame < 3; frame++)
            tot_frame($sformatf("period A, frame %0d", frame), uniform(5.0, 200.0), uniform(20.0, 2000.0),
                      uniform(5.0, 200.0), uniform(20.0, 2000.0));
        set_rings(PERIOD_B, PERIOD_B, 1, 1'b0, 0.0);
        for (int frame = 0; frame < 3; frame++)
            tot_frame($sformatf("period B, frame %0d", frame), uniform(5.0, 200.0), uniform(20.0, 2000.0),
                      uniform(5.0, 200.0), uniform(20.0, 2000.0));
        set_rings(PERIOD_A, PERIOD_B, 0, 1'b0, 0.0);
        tot_frame("periods A and B", 60.0, 777.7, 60.0, 777.7);

        // runts: the stop swept across one period
        for (int step = 0; step < 16; step++) begin
            set_rings(PERIOD_A, PERIOD_B, 0, 1'b1, step % 2 ? 0.05 : 0.0);
            tot_frame($sformatf("runt step %0d", step), 50.0, 300.0 + step * PERIOD_A / 16.0,
                      50.0, 300.0 + step * PERIOD_B / 16.0);
        end
        set_rings(PERIOD_A, PERIOD_B, 0, 1'b0, 0.0);

        // hits during a shift
        open_shutter();
        fork
            pulse_hit(0, 100.0, 400.0);
            pulse_hit(1, 100.0, 800.0);
        join
        #(SETTLE) shutter = 1'b0;
        fork
            readout(count_first, count_second);
            for (int pulse = 0; pulse < 12; pulse++) begin
                pulse_hit(pulse % 2, uniform(5.0, 60.0), uniform(5.0, 40.0));
            end
        join
        check_tot("hits during the shift", 0, count_first, 400.0);
        check_tot("hits during the shift", 1, count_second, 800.0);

        // a hit across the shutter's rise is not counted; a hit held across
        // its fall counts up to the fall and falls during the readout
        hit[0] = 1'b1;
        #(100.0);
        open_shutter();
        #(200.0) hit[0] = 1'b0;
        #(100.0) hit[1] = 1'b1;
        #(600.0) shutter = 1'b0;
        #(0.1);
        check(en[1] === 1'b0, "en still high after the shutter's fall");
        fork
            readout(count_first, count_second);
            #(300.0) hit[1] = 1'b0;
        join
        check(count_first == 0 && en_rises[0] == 0,
              $sformatf("hit across the shutter's rise: read %0d, en rose %0d times", count_first, en_rises[0]));
        check_tot("hit across the shutter's fall", 1, count_second, 600.0);
        tot_frame("after the hit across the fall", 30.0, 500.0, 30.0, 250.0);

        // a strobe while counting is ignored, one while closed loads
        config_first  = config_word(1'b0, 1'b0, 1'b0, 4'd9);
        config_second = config_word(1'b0, 1'b0, 1'b1, 4'd3);
        shift_chain(config_first, config_second, word_first, word_second, CHAIN);
        check_live("new configuration shifted");
        open_shutter();
        fork
            pulse_hit(0, 50.0, 500.0);
            pulse_hit(1, 50.0, 300.0);
            begin
                #(200.0) strobe();
                check_live("strobe while counting");
            end
        join
        #(SETTLE) shutter = 1'b0;
        readout(count_first, count_second);
        check_tot("strobe while counting", 0, count_first, 500.0);
        check_tot("strobe while counting", 1, count_second, 300.0);
        check_live("closed, before the strobe");
        strobe();
        check_live("strobe while closed");

        // saturation
        set_rings(PERIOD_B, PERIOD_A, 1, 1'b0, 0.0);
        open_shutter();
        fork
            pulse_hit(0, 50.0, 3000.0);
            pulse_hit(1, 50.0, 5300.0);
            begin
                #(3049.0);
                check(hit[0] === 1'b1 && en[0] === 1'b0, "pixel 0: en still high at full scale");
                #(2250.0);
                check(hit[1] === 1'b1 && en[1] === 1'b0, "pixel 1: en still high at full scale");
            end
        join
        #(SETTLE) shutter = 1'b0;
        readout(count_first, count_second);
        check(count_first == FULL && count_second == FULL,
              $sformatf("saturation: read %0d and %0d, expected %0d", count_first, count_second, FULL));
        check(ring_edges(0) <= FULL + 1 && ring_edges(1) <= FULL + 1,
              $sformatf("saturation: the rings made %0d and %0d edges", ring_edges(0), ring_edges(1)));

        // event count in pixel 0, pixel 1 masked; the fourth hit is held
        // across the shutter's fall and is not counted
        load_config(config_word(1'b1, 1'b0, 1'b0, 4'd7), config_word(1'b0, 1'b1, 1'b0, 4'd2));
        open_shutter();
        for (int pulse = 0; pulse < 3; pulse++) begin
            #(60.0) hit = 2'b11;
            #(40.0) hit = 2'b00;
        end
        #(60.0) hit = 2'b11;
        #(40.0) shutter = 1'b0;
        fork
            readout(count_first, count_second);
            #(200.0) hit = 2'b00;
        join
        check(count_first == 3, $sformatf("event count: read %0d, expected 3", count_first));
        check(count_second == 0, $sformatf("masked pixel: read %0d, expected 0", count_second));
        check(en_rises[0] == 0 && en_rises[1] == 0 && ring_edges(0) == 0 && ring_edges(1) == 0,
              "event count and masked pixel: en rose or the ring ran");

        // reset in every state
        config_first  = config_word(1'b0, 1'b0, 1'b1, 4'd12);
        config_second = config_word(1'b0, 1'b0, 1'b0, 4'd6);
        load_config(config_first, config_second);
        reset_pulse();
        check_reset("idle");

        load_config(config_first, config_second);
        open_shutter();
        #(50.0) hit = 2'b11;
        #(200.0) reset_pulse();
        #(100.0) hit = 2'b00;
        check_reset("counting");

        load_config(config_first, config_second);
        open_shutter();
        fork
            pulse_hit(0, 40.0, 300.0);
            pulse_hit(1, 40.0, 600.0);
        join
        #(SETTLE) shutter = 1'b0;
        shift_chain(config_first, config_second, word_first, word_second, 10);
        reset_pulse();
        check_reset("shifting");

        load_config(config_first, config_second);
        set_rings(PERIOD_B, PERIOD_B, 1, 1'b0, 0.0);
        open_shutter();
        #(50.0) hit = 2'b11;
        #(3000.0);
        check(en === 2'b00, "en still high at full scale before the reset");
        reset_pulse();
        #(50.0) hit = 2'b00;
        check_reset("saturated");

        load_config(config_first, config_second);
        shift_chain(config_word(1'b1, 1'b0, 1'b1, 4'd15), config_word(1'b1, 1'b0, 1'b1, 4'd15),
                    word_first, word_second, 20);
        reset_pulse();
        check_reset("shifting a configuration");

        // counting again after the resets
        load_config(config_first, config_second);
        set_rings(PERIOD_A, PERIOD_B, 0, 1'b0, 0.0);
        tot_frame("after the resets", 70.0, 1234.5, 90.0, 432.1);

        summary();
    end

endmodule
