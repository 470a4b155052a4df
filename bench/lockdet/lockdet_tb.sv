`timescale 1ns/1fs

module lockdet_tb;

    localparam int MAX_SAMPLES = 8192;
    localparam int CASES = 28;

    // lock range search at 3x
    localparam int SEARCH_CYCLES = 3000;
    localparam int SEARCH_STEPS = 10;
    localparam real SEARCH_HIGH_PCT = 10.0;

    // ref jitter, clipped at 4 sigma to keep the edges in order
    localparam int JITTER_RMS_PS = 300;
    localparam real JITTER_CLIP_NS = 1.2;
    localparam int JITTER_SEED = 7919;

    // offset sweep through a sampling edge
    localparam real SWEEP_SPAN_NS = 1.5;
    localparam int SWEEP_CYCLES = 480;
    localparam int SWEEP_HOLD_CYCLES = 80;
    localparam real RAMP_NS_PER_CYCLE = 0.5;

    logic       en = 1'b0;
    logic       sine = 1'b0;
    logic       ref_clk = 1'b0;
    logic       ref_at_detector = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] code = 3'd0;
    logic [1:0] harmonic = 2'd0;
    wire        clk_square, clk_sine, clk;
    wire        lock;

    // square and sinusoidal models, one enabled
    ilro_model model_square (.en(en && !sine), .ref_in(ref_clk), .code(code), .clk(clk_square));
    ilro_model #(.shape(1)) model_sine (.en(en && sine), .ref_in(ref_clk), .code(code), .clk(clk_sine));
    assign clk = sine ? clk_sine : clk_square;

    ilro_lockdet dut (.clk(clk), .ref_clk(ref_at_detector), .rst_n(rst_n), .harmonic(harmonic), .lock(lock));

    // jittered reference
    real    ref_period_ns = 100.0;
    bit     ref_running = 1'b0;
    bit     jitter_on = 1'b1;
    integer jitter_seed = JITTER_SEED;
    real    ref_grid_ns;
    real    ref_edge_grid_ns;
    real    jitter_ns;
    real    edge_wait_ns;

    always begin
        wait (ref_running);
        ref_grid_ns = $realtime;
        while (ref_running) begin
            ref_grid_ns += ref_period_ns / 2.0;
            jitter_ns = jitter_on ? $dist_normal(jitter_seed, 0, JITTER_RMS_PS) / 1000.0 : 0.0;
            if (jitter_ns > JITTER_CLIP_NS)
                jitter_ns = JITTER_CLIP_NS;
            if (jitter_ns < -JITTER_CLIP_NS)
                jitter_ns = -JITTER_CLIP_NS;
            edge_wait_ns = ref_grid_ns + jitter_ns - $realtime;
            #(edge_wait_ns > 0.0 ? edge_wait_ns : 0.0);
            if (ref_running) begin
                ref_edge_grid_ns = ref_grid_ns;
                ref_clk = ~ref_clk;
            end
        end
    end

    // ref at the detector, delayed by the sweep
    real ref_delay_ns = 0.0;
    always @(ref_clk)
        ref_at_detector <= #(ref_delay_ns) ref_clk;

    // phase against the ref grid over N, in ref cycles
    int  harmonic_number = 1;
    bit  segment_pending = 1'b0;
    bit  segment_active = 1'b0;
    int  clk_rises;
    real segment_origin_ns;
    real slip_phase;
    real since_rise_ns;
    real edge_gap_ns;

    always @(posedge ref_clk)
        if (segment_pending) begin
            segment_pending = 1'b0;
            segment_active = 1'b1;
            clk_rises = 0;
            segment_origin_ns = ref_edge_grid_ns;
        end

    always @(posedge clk)
        if (segment_active) begin
            real ref_cycles;
            clk_rises++;
            ref_cycles = ($realtime - segment_origin_ns) / ref_period_ns;
            slip_phase = ref_cycles - harmonic_number * clk_rises;
            since_rise_ns = (ref_cycles - $floor(ref_cycles)) * ref_period_ns;
            edge_gap_ns = since_rise_ns < ref_period_ns - since_rise_ns ? since_rise_ns : ref_period_ns - since_rise_ns;
        end

    // count as the first synchroniser flop reads it
    int detector_rises = 0;
    int read_now = 0;
    int read_before = 0;
    bit reads_counted = 1'b0;
    int reads_short, reads_long, reads_other;

    always @(posedge ref_at_detector)
        detector_rises++;

    always @(posedge clk) begin
        read_before = read_now;
        read_now = detector_rises;
        if (reads_counted) begin
            if (read_now - read_before == harmonic_number - 1)
                reads_short++;
            else if (read_now - read_before == harmonic_number + 1)
                reads_long++;
            else if (read_now - read_before != harmonic_number)
                reads_other++;
        end
    end

    // one sample a cycle, on the falling edge
    bit   recording = 1'b0;
    int   samples = 0;
    real  phase_log [0:MAX_SAMPLES-1];
    real  gap_log [0:MAX_SAMPLES-1];
    logic lock_log [0:MAX_SAMPLES-1];

    always @(negedge clk)
        if (recording) begin
            if (samples < MAX_SAMPLES) begin
                phase_log[samples] = slip_phase;
                gap_log[samples] = edge_gap_ns;
                lock_log[samples] = lock;
            end
            samples++;
        end

    // case selection, +cases=NAME,NAME
    string selection = "";

    function automatic int selected_count();
        int count;
        if (selection == "")
            return CASES;
        count = 1;
        for (int index = 0; index < selection.len(); index++)
            if (selection[index] == ",")
                count++;
        return count;
    endfunction

    function automatic bit selected(input string name);
        string padded, wanted;
        if (selection == "")
            return 1'b1;
        padded = {",", selection, ","};
        wanted = {",", name, ","};
        for (int index = 0; index + wanted.len() <= padded.len(); index++)
            if (padded.substr(index, index + wanted.len() - 1) == wanted)
                return 1'b1;
        return 1'b0;
    endfunction

    // case bookkeeping
    int    failures = 0;
    int    case_failures;
    string case_name;
    real   free_period_ns = 0.0;
    bit    clk_dead;

    function automatic void miss(input string text);
        failures++;
        case_failures++;
        $display("miss %s %s", case_name, text);
    endfunction

    function automatic int select_of(input int number);
        return number == 1 ? 0 : number == 3 ? 1 : 2;
    endfunction

    function automatic int qualify_windows(input int number);
        return number == 1 ? 38 : number == 3 ? 13 : 8;
    endfunction

    // cycles from settling to lock
    function automatic int rise_allowance(input int number);
        return 8 * (qualify_windows(number) + 3) + 4;
    endfunction

    // jitter seed of each case
    function automatic integer seed_of(input string name);
        integer seed;
        seed = JITTER_SEED;
        for (int index = 0; index < name.len(); index++)
            seed = (seed * 31 + name[index]) % 1000003;
        return seed;
    endfunction

    task automatic stop_ref;
        if (ref_running && ref_clk)
            @(negedge ref_clk);
        ref_running = 1'b0;
        ref_clk = 1'b0;
    endtask

    task automatic start_ref(input int number, input real detune_pct);
        ref_period_ns = (free_period_ns > 0.0 ? free_period_ns : 150.0) / (number * (1.0 + detune_pct / 100.0));
        ref_running = 1'b1;
    endtask

    task automatic new_segment(input int number);
        segment_active = 1'b0;
        harmonic_number = number;
        segment_pending = 1'b1;
    endtask

    // gives up after 20 free periods without clk
    task automatic run_cycles(input int cycles);
        int target;
        target = samples + cycles;
        while (samples < target && !clk_dead) begin
            fork
                @(negedge clk);
                #(20.0 * (free_period_ns > 0.0 ? free_period_ns : 150.0)) clk_dead = 1'b1;
            join_any
            disable fork;
        end
    endtask

    task automatic begin_case(input string name, input int number, input int injection,
                              input real detune_pct, input logic [1:0] select);
        case_name = name;
        case_failures = 0;
        recording = 1'b0;
        rst_n = 1'b0;
        en = 1'b0;
        stop_ref;
        #500;

        jitter_seed = seed_of(name);
        ref_delay_ns = 0.0;
        harmonic = select;
        code = injection;
        start_ref(number, detune_pct);
        new_segment(number);
        #200 en = 1'b1;
        #(3.3 * free_period_ns) rst_n = 1'b1;
        wait (segment_active);

        clk_dead = free_period_ns <= 0.0;
        samples = 0;
        recording = 1'b1;
    endtask

    task automatic end_case;
        int last;
        recording = 1'b0;
        if (clk_dead)
            miss("clk stopped");
        last = samples < MAX_SAMPLES ? samples : MAX_SAMPLES;
        for (int index = 0; index < last; index++)
            if ($isunknown(lock_log[index])) begin
                miss($sformatf("lock unknown at cycle %0d", index));
                break;
            end
        $display("case %s %s", case_name, case_failures == 0 ? "pass" : "fail");
    endtask

    // log analysis

    // first cycle of a steady phase, or -1
    function automatic int settled_from(input int start, input int stop, input int number,
                                        input int settle_cycles);
        real final_phase, tolerance;
        int  index;
        final_phase = phase_log[stop - 1];
        tolerance = 0.01 * number;
        index = stop - 1;
        while (index > start && phase_log[index - 1] - final_phase < tolerance
               && final_phase - phase_log[index - 1] < tolerance)
            index--;
        return stop - index >= settle_cycles ? index : -1;
    endfunction

    function automatic int first_lock(input int start, input int stop);
        for (int index = start; index < stop; index++)
            if (lock_log[index] === 1'b1)
                return index;
        return -1;
    endfunction

    function automatic int first_unlock(input int start, input int stop);
        for (int index = start; index < stop; index++)
            if (lock_log[index] !== 1'b1)
                return index;
        return -1;
    endfunction

    // Ref cycles slipped, each placed half way. A clk locked at N times has N stable phases,
    // so a slip near the range edge is one ref cycle.
    int slip_at [0:MAX_SAMPLES-1];

    function automatic int count_slips(input int start, input int stop);
        real anchor;
        int  slips;
        anchor = phase_log[start];
        slips = 0;
        for (int index = start + 1; index < stop; index++)
            if (phase_log[index] - anchor >= 0.5 || anchor - phase_log[index] >= 0.5) begin
                slip_at[slips] = index;
                slips++;
                anchor = phase_log[index] > anchor ? anchor + 1.0 : anchor - 1.0;
            end
        return slips;
    endfunction

    // lock rises in time and holds
    task automatic check_acquires(input int start, input int stop, input int number, input string what);
        int settled, risen, fallen;
        settled = settled_from(start, stop, number, 200);
        if (settled < 0) begin
            miss($sformatf("the oscillator did not lock %s, so the case cannot show the detector", what));
            return;
        end
        risen = first_lock(start, stop);
        if (risen < 0)
            miss($sformatf("lock never rose %s (settled at cycle %0d)", what, settled));
        else if (risen > settled + rise_allowance(number))
            miss($sformatf("lock rose at cycle %0d %s, settled at %0d, allowed %0d cycles", risen, what,
                           settled, rise_allowance(number)));
        if (risen >= 0) begin
            fallen = first_unlock(risen, stop);
            if (fallen >= 0)
                miss($sformatf("lock fell at cycle %0d %s after rising at %0d", fallen, what, risen));
            $display("note %s lock rose at cycle %0d, oscillator settled at %0d", case_name, risen, settled);
        end
    endtask

    // the cases

    task automatic case_locked(input string name, input int number, input int cycles);
        if (!selected(name))
            return;
        begin_case(name, number, 2, 1.0, select_of(number));
        run_cycles(cycles);
        if (!clk_dead)
            check_acquires(0, cycles, number, "");
        end_case;
    endtask

    // Offset sweep while locked. Reads of the count and one less both occur, and lock must hold.
    task automatic case_offset_sweep(input string name, input int number);
        int  before_sweep, stop;
        real offset_ns, anchor_ns, gap_ns, start_ns, end_ns;
        if (!selected(name))
            return;
        begin_case(name, number, 2, 1.0, select_of(number));
        before_sweep = rise_allowance(number) + 40 > 240 ? rise_allowance(number) + 40 : 240;
        run_cycles(before_sweep);

        // clk edge past the last ref grid edge, unwrapped about the first reading
        gap_ns = 0.0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            run_cycles(1);
            offset_ns = since_rise_ns;
            if (cycle == 0)
                anchor_ns = offset_ns;
            if (offset_ns - anchor_ns > ref_period_ns / 2.0)
                offset_ns -= ref_period_ns;
            if (anchor_ns - offset_ns > ref_period_ns / 2.0)
                offset_ns += ref_period_ns;
            gap_ns += offset_ns / 16.0;
        end
        if (gap_ns < 0.0)
            gap_ns += ref_period_ns;
        start_ns = gap_ns > SWEEP_SPAN_NS ? gap_ns - SWEEP_SPAN_NS : 0.0;
        end_ns = gap_ns + SWEEP_SPAN_NS;

        // fast ramp short of the edge, then the sweep
        while (ref_delay_ns < start_ns && !clk_dead) begin
            ref_delay_ns = ref_delay_ns + RAMP_NS_PER_CYCLE < start_ns ? ref_delay_ns + RAMP_NS_PER_CYCLE : start_ns;
            run_cycles(1);
        end
        reads_short = 0;
        reads_long = 0;
        reads_other = 0;
        reads_counted = 1'b1;
        for (int cycle = 1; cycle <= SWEEP_CYCLES && !clk_dead; cycle++) begin
            ref_delay_ns = start_ns + (end_ns - start_ns) * cycle / SWEEP_CYCLES;
            run_cycles(1);
        end
        run_cycles(SWEEP_HOLD_CYCLES);
        reads_counted = 1'b0;
        stop = samples;

        if (!clk_dead) begin
            check_acquires(0, stop, number, "through the offset sweep");
            $display("note %s ref delayed %0.2f to %0.2f ns at the detector, clk edge %0.2f ns past the ref edge, reads one short in %0d cycles and one long in %0d",
                     name, start_ns, end_ns, gap_ns, reads_short, reads_long);
            if (reads_short == 0 || reads_long == 0)
                miss($sformatf("reads one short in %0d cycles and one long in %0d, so the sweep cannot show the allowance",
                               reads_short, reads_long));
            if (reads_other > 0)
                miss($sformatf("%0d reads moved by more than one edge", reads_other));
        end
        end_case;
    endtask

    // Free-running slip. The error must leave +-1 within 3/(N delta) cycles of its baseline, and
    // lock rises 8Q cycles after that.
    task automatic case_slip(input string name, input int number, input real detune_pct, input int cycles);
        int  slips, expected_slips, risen, fallen, high_cycles, longest, allowed, rises;
        real slip_per_cycle, certain_cycles;
        if (!selected(name))
            return;
        begin_case(name, number, 0, detune_pct, select_of(number));
        run_cycles(cycles);
        if (!clk_dead) begin
            slip_per_cycle = number * (detune_pct < 0.0 ? -detune_pct : detune_pct) / 100.0;
            slips = count_slips(0, cycles);
            expected_slips = int'(cycles * slip_per_cycle);
            if (slips < expected_slips - 2 || slips > expected_slips + 2)
                miss($sformatf("clk slipped %0d ref cycles where %0d were set", slips, expected_slips));

            certain_cycles = 3.0 / slip_per_cycle;
            allowed = 8 * int'($ceil(certain_cycles / 8.0 - 1e-6)) - 8 * qualify_windows(number);
            rises = 0;
            longest = 0;
            risen = first_lock(0, cycles);
            while (risen >= 0) begin
                rises++;
                fallen = first_unlock(risen, cycles);
                high_cycles = (fallen < 0 ? cycles : fallen) - risen;
                if (high_cycles > longest)
                    longest = high_cycles;
                if (allowed <= 0)
                    miss($sformatf("lock rose at cycle %0d on a slipping clk", risen));
                else if (high_cycles > allowed)
                    miss($sformatf("lock held %0d cycles from cycle %0d, at most %0d on this slip",
                                   high_cycles, risen, allowed));
                risen = fallen < 0 ? -1 : first_lock(fallen, cycles);
            end
            if (allowed > 0)
                $display("note %s lock rose %0d times, high for at most %0d cycles of %0d allowed",
                         name, rises, longest, allowed);
        end
        end_case;
    endtask

    // bisection on the detuning, the oscillator's phase the judge
    task automatic locks_at(input real detune_pct, output bit locked);
        begin_case("search", 3, 2, detune_pct, select_of(3));
        run_cycles(SEARCH_CYCLES);
        recording = 1'b0;
        locked = !clk_dead && settled_from(0, SEARCH_CYCLES, 3, SEARCH_CYCLES / 2) >= 0;
    endtask

    task automatic search_edge(output real inside_pct, output real outside_pct);
        real   middle_pct;
        bit    locked;
        string shape_name;
        inside_pct = -1.0;
        outside_pct = -1.0;
        locks_at(0.0, locked);
        if (!locked)
            return;
        locks_at(SEARCH_HIGH_PCT, locked);
        if (locked)
            return;
        inside_pct = 0.0;
        outside_pct = SEARCH_HIGH_PCT;
        for (int step = 0; step < SEARCH_STEPS; step++) begin
            middle_pct = (inside_pct + outside_pct) / 2.0;
            locks_at(middle_pct, locked);
            if (locked)
                inside_pct = middle_pct;
            else
                outside_pct = middle_pct;
        end
        if (sine)
            shape_name = "sinusoidal";
        else if (jitter_on)
            shape_name = "square";
        else
            shape_name = "square, no jitter,";
        $display("note %s lock range at 3x found between %0.3f%% and %0.3f%% detuning",
                 shape_name, inside_pct, outside_pct);
    endtask

    function automatic void no_edge(input string name);
        case_name = name;
        case_failures = 0;
        miss("the lock range search found no edge below 10% detuning");
        $display("case %s fail", name);
    endfunction

    // largest detuning found locked
    task automatic case_edge_inside(input string name, input real detune_pct, input int cycles);
        if (!selected(name))
            return;
        if (detune_pct < 0.0) begin
            no_edge(name);
            return;
        end
        begin_case(name, 3, 2, detune_pct, select_of(3));
        run_cycles(cycles);
        if (!clk_dead) begin
            check_acquires(0, cycles, 3, "");
            $display("note %s at %0.3f%% detuning the last clk edge is %0.2f ns from a ref edge",
                     name, detune_pct, gap_log[cycles - 1]);
        end
        end_case;
    endtask

    // smallest detuning found unlocked, lock low around every slip
    task automatic case_edge_outside(input string name, input real detune_pct, input int cycles);
        int slips, low_seen, high_cycles;
        if (!selected(name))
            return;
        if (detune_pct < 0.0) begin
            no_edge(name);
            return;
        end
        begin_case(name, 3, 2, detune_pct, select_of(3));
        run_cycles(cycles);
        if (!clk_dead) begin
            slips = count_slips(200, cycles);
            high_cycles = 0;
            for (int index = 0; index < cycles; index++)
                high_cycles += lock_log[index] === 1'b1;
            $display("note %s at %0.3f%% detuning clk slipped %0d ref cycles in %0d cycles, lock high in %0d",
                     name, detune_pct, slips, cycles, high_cycles);
            if (slips < 3)
                miss($sformatf("only %0d slips in %0d cycles, too few to show the rule", slips, cycles));
            for (int slip = 0; slip < slips; slip++) begin
                low_seen = 0;
                for (int index = slip_at[slip] - 32; index <= slip_at[slip] + 32 && index < cycles; index++)
                    if (index >= 0 && lock_log[index] === 1'b0)
                        low_seen = 1;
                if (!low_seen)
                    miss($sformatf("lock held through the slip at cycle %0d", slip_at[slip]));
            end
        end
        end_case;
    endtask

    task automatic case_ref_stop(input string name);
        int stopped_at, restarted_at, stop, fallen;
        if (!selected(name))
            return;
        begin_case(name, 3, 2, 1.0, select_of(3));
        run_cycles(400);
        if (!clk_dead)
            check_acquires(0, 400, 3, "before ref stopped");

        stop_ref;
        stopped_at = samples;
        run_cycles(300);
        restarted_at = samples;
        if (!clk_dead) begin
            fallen = -1;
            for (int index = stopped_at; index < restarted_at; index++)
                if (lock_log[index] === 1'b0 && fallen < 0)
                    fallen = index;
            if (fallen < 0 || fallen > stopped_at + 8 * 2 + 4)
                miss($sformatf("lock did not fall within 20 cycles of ref stopping at cycle %0d", stopped_at));
            else if (first_lock(fallen, restarted_at) >= 0)
                miss($sformatf("lock rose at cycle %0d with ref stopped", first_lock(fallen, restarted_at)));
        end

        new_segment(3);
        start_ref(3, 1.0);
        wait (segment_active);
        restarted_at = samples;
        stop = restarted_at + 600;
        run_cycles(600);
        if (!clk_dead)
            check_acquires(restarted_at, stop, 3, "after ref restarted");
        end_case;
    endtask

    // harmonic and ref move from 3x to 5x together while locked
    task automatic case_harmonic_change(input string name);
        int changed_at, stop;
        if (!selected(name))
            return;
        begin_case(name, 3, 2, 1.0, select_of(3));
        run_cycles(400);
        if (!clk_dead)
            check_acquires(0, 400, 3, "at 3x");

        #(0.37 * free_period_ns);
        changed_at = samples;
        harmonic = select_of(5);
        new_segment(5);
        start_ref(5, 1.0);
        stop = changed_at + 600;
        run_cycles(600);
        if (!clk_dead) begin
            if (lock_log[changed_at + 1] !== 1'b0)
                miss($sformatf("lock still high one cycle after the harmonic changed at cycle %0d", changed_at));
            check_acquires(changed_at + 1, stop, 5, "at 5x");
        end
        end_case;
    endtask

    // harmonic 3, lock low on a locked 1x clk
    task automatic case_no_harmonic(input string name);
        int risen;
        if (!selected(name))
            return;
        begin_case(name, 1, 2, 1.0, 2'd3);
        run_cycles(800);
        risen = first_lock(0, 800);
        if (!clk_dead && risen >= 0)
            miss($sformatf("lock rose at cycle %0d with harmonic 3", risen));
        end_case;
    endtask

    task automatic case_reset_mid_window(input string name);
        int asserted_at, released_at, stop, risen, fallen, settled;
        if (!selected(name))
            return;
        begin_case(name, 3, 2, 1.0, select_of(3));
        run_cycles(400);
        if (!clk_dead)
            check_acquires(0, 400, 3, "before reset");

        // half way through a window and away from any clk edge
        while (dut.window_cycles != 3'd3 && !clk_dead)
            run_cycles(1);
        #(0.2 * free_period_ns) rst_n = 1'b0;
        #0.001;
        if (lock !== 1'b0)
            miss("lock not low at once when reset was asserted");
        asserted_at = samples;
        run_cycles(12);
        released_at = samples;
        for (int index = asserted_at; index < released_at; index++)
            if (lock_log[index] !== 1'b0) begin
                miss($sformatf("lock not low during reset at cycle %0d", index));
                break;
            end

        #(0.3 * free_period_ns) rst_n = 1'b1;
        released_at = samples;
        stop = released_at + 400;
        run_cycles(400);
        if (!clk_dead) begin
            settled = settled_from(0, stop, 3, 200);
            if (settled < 0 || settled > asserted_at)
                miss("the oscillator was not locked through the reset, so the case cannot show the detector");
            risen = first_lock(released_at, stop);
            if (risen < 0 || risen > released_at + rise_allowance(3))
                miss($sformatf("lock did not rise within %0d cycles of the release at cycle %0d",
                               rise_allowance(3), released_at));
            else begin
                fallen = first_unlock(risen, stop);
                if (fallen >= 0)
                    miss($sformatf("lock fell at cycle %0d after the release", fallen));
            end
        end
        end_case;
    endtask

    // 8-bit count wraps every 6.4 windows at 5x
    task automatic case_count_wrap(input string name, input int cycles);
        int risen, wraps;
        if (!selected(name))
            return;
        begin_case(name, 5, 2, 1.0, select_of(5));
        run_cycles(cycles);
        if (!clk_dead) begin
            check_acquires(0, cycles, 5, "");
            risen = first_lock(0, cycles);
            wraps = risen < 0 ? 0 : (cycles - risen) * 5 / 256;
            $display("note %s the ref count wrapped %0d times while lock was high", name, wraps);
            if (wraps < 20)
                miss($sformatf("the ref count wrapped only %0d times under lock", wraps));
        end
        end_case;
    endtask

    // free period of the model, injection off
    task automatic measure_free_period;
        real first_rise_ns;
        code = 3'd0;
        en = 1'b1;
        clk_dead = 1'b0;
        samples = 0;
        recording = 1'b1;
        run_cycles(16);
        if (!clk_dead) begin
            @(posedge clk) first_rise_ns = $realtime;
            run_cycles(64);
        end
        if (!clk_dead) begin
            @(posedge clk) free_period_ns = ($realtime - first_rise_ns) / 64.0;
            $display("note free-running period %0.3f ns, %0.4f MHz", free_period_ns, 1e3 / free_period_ns);
        end
        recording = 1'b0;
    endtask

    initial begin
        real inside_pct, outside_pct;
        if (!$value$plusargs("cases=%s", selection))
            selection = "";
        $display("cases %0d", selected_count());
        measure_free_period;

        case_locked("locked_1x", 1, 1500);
        case_locked("locked_3x", 3, 800);
        case_locked("locked_5x", 5, 600);
        case_offset_sweep("offset_sweep_1x", 1);
        case_offset_sweep("offset_sweep_3x", 3);
        case_offset_sweep("offset_sweep_5x", 5);
        case_slip("slip_1x_fast", 1, 1.0, 5000);
        case_slip("slip_1x_slow", 1, -1.0, 5000);
        case_slip("slip_3x_fast", 3, 1.0, 5000);
        case_slip("slip_3x_slow", 3, -1.0, 5000);
        case_slip("slip_5x_fast", 5, 1.0, 5000);
        case_slip("slip_5x_slow", 5, -1.0, 5000);
        case_slip("slip_1x_fast_half", 1, 0.5, 3000);
        case_slip("slip_1x_slow_half", 1, -0.5, 3000);
        case_slip("slip_3x_fast_half", 3, 0.5, 3000);
        case_slip("slip_3x_slow_half", 3, -0.5, 3000);
        case_slip("slip_5x_fast_half", 5, 0.5, 3000);
        case_slip("slip_5x_slow_half", 5, -0.5, 3000);

        if (selected("edge_3x_inside") || selected("edge_3x_outside")) begin
            search_edge(inside_pct, outside_pct);
            case_edge_inside("edge_3x_inside", inside_pct, SEARCH_CYCLES);
            case_edge_outside("edge_3x_outside", outside_pct, 6000);
        end
        // range edge without jitter, where the square slips steadily
        if (selected("edge_3x_outside_no_jitter")) begin
            jitter_on = 1'b0;
            search_edge(inside_pct, outside_pct);
            case_edge_outside("edge_3x_outside_no_jitter", outside_pct, 6000);
            jitter_on = 1'b1;
        end
        if (selected("edge_3x_inside_sine") || selected("edge_3x_outside_sine")) begin
            sine = 1'b1;
            search_edge(inside_pct, outside_pct);
            case_edge_inside("edge_3x_inside_sine", inside_pct, SEARCH_CYCLES);
            case_edge_outside("edge_3x_outside_sine", outside_pct, 6000);
            sine = 1'b0;
        end

        case_ref_stop("ref_stop");
        case_harmonic_change("harmonic_change");
        case_no_harmonic("harmonic_none");
        case_reset_mid_window("reset_mid_window");
        case_count_wrap("count_wrap", 3000);

        $display("failures %0d", failures);
        $finish(0);
    end

endmodule
