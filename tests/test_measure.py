# ============================================================================
# test_measure.py : known-answer tests of the lane measurements
# ============================================================================

import pathlib
import statistics
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE   = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "bench" / "measure.py"
CASES  = HERE / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

UI  = 390.625e-12
VDD = 1.2


# ============================================================================
# Signal builders
# ============================================================================

def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new   = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def trapezoid(bits, start, low, high, transition, end):
    """Pad breakpoints with each transition centred on its UI boundary."""
    level  = lambda bit: high if bit else low
    times  = [0.0]
    values = [level(bits[0])]
    for k in range(1, len(bits)):
        boundary = start + k * UI
        if boundary + transition / 2 >= end:
            break
        times  += [boundary - transition / 2, boundary + transition / 2]
        values += [level(bits[k - 1]), level(bits[k])]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def steps(changes, levels, initial, ramp, end):
    """Breakpoints of a signal moving to levels[j] over ramp from changes[j]."""
    times, values, current = [0.0], [initial], initial
    for time, level in zip(changes, levels):
        if time + ramp >= end:
            break
        times  += [time, time + ramp]
        values += [current, level]
        current = level
    times.append(end)
    values.append(current)
    return np.array(times), np.array(values)


def clock(rising, high_time, ramp, end):
    changes = np.ravel(np.column_stack((rising, np.asarray(rising) + high_time)))
    levels  = np.tile([VDD, 0.0], len(rising))
    return steps(changes, levels, 0.0, ramp, end)


def grid_of(*signals, spacing=None, end=None):
    times = np.concatenate([signal[0] for signal in signals])
    if spacing is not None:
        times = np.concatenate((times, np.arange(0.0, end, spacing)))
    return np.unique(np.round(times, 15))


def on_grid(grid, signal):
    return np.interp(grid, signal[0], signal[1])


def write_wrdata(path, grid, columns):
    names = ["time"] + list(columns)
    data  = np.column_stack([grid] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .12e}" for value in row) + "\n")


# ============================================================================
# Waveform and bit-list input
# ============================================================================

class ReadTests(unittest.TestCase):

    def test_columns_by_node_and_source_name(self):
        waves = measure.read_wrdata(CASES / "wrdata_small.txt")
        np.testing.assert_allclose(waves.times, [0, 1e-10, 2e-10, 3e-10])
        np.testing.assert_allclose(waves.column("rxpad"), [0.2, 0.4, 0.8, 0.8])
        np.testing.assert_allclose(waves.column("VREF"), [0.6] * 4)
        np.testing.assert_allclose(waves.column("vrx#branch"), [-1e-3] * 4)
        np.testing.assert_allclose(waves.column("i(vsup)"), [-2e-3] * 4)

    def test_repeated_time_keeps_later_row(self):
        waves = measure.read_wrdata(CASES / "wrdata_repeated_time.txt")
        np.testing.assert_allclose(waves.times, [0, 1e-10, 2e-10])
        np.testing.assert_allclose(waves.column("rxpad"), [0.2, 0.5, 0.8])

    def test_missing_column_fails(self):
        waves = measure.read_wrdata(CASES / "wrdata_small.txt")
        with self.assertRaisesRegex(measure.MeasureError, "no column for 'ck320'"):
            waves.column("ck320")

    def test_garbled_files_fail(self):
        cases = {
            "wrdata_nan.txt":            "line 3: nan in column v\\(rxpad\\) is not finite",
            "wrdata_text.txt":           "line 3: '4.0000000Oe-01' in column v\\(rxpad\\) is not a number",
            "wrdata_time_backwards.txt": "line 4: time 1.00000000e-10 falls",
            "wrdata_short_row.txt":      "line 3: 2 fields, header has 3",
            "wrdata_no_header.txt":      "not 'time'",
            "no_such_file.txt":          "cannot read",
        }
        for name, message in cases.items():
            with self.subTest(name=name), self.assertRaisesRegex(measure.MeasureError, message):
                measure.read_wrdata(CASES / name)

    def test_sent_bits(self):
        bits = measure.read_bits(CASES / "sent_good.txt")
        np.testing.assert_array_equal(bits, prbs7(21))

    def test_garbled_sent_bits_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "line 2: '2' is not a bit"):
            measure.read_bits(CASES / "sent_garbled.txt")
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.read_bits(CASES / "no_such_file.txt")


# ============================================================================
# Bit recovery
# ============================================================================

class RecoveryTests(unittest.TestCase):

    def setUp(self):
        # 25 % duty, so a reader on falling edges sees the next word
        self.words   = np.random.default_rng(7).integers(0, 2, size=(12, 8))
        self.rising  = 3.1e-9 + np.arange(12) * 8 * UI
        self.end     = self.rising[-1] + 6 * UI
        self.ck      = clock(self.rising, 2 * UI, 30e-12, self.end)

    def outputs(self, low, high):
        levels = np.where(self.words, high, low)
        return [steps(self.rising + 80e-12, levels[:, i], low, 30e-12, self.end) for i in range(8)]

    def recover(self, low=0.0, high=VDD, settle=0.0, period=8 * UI):
        outputs = self.outputs(low, high)
        grid    = grid_of(self.ck, *outputs)
        return measure.recover_words(grid, on_grid(grid, self.ck), [on_grid(grid, o) for o in outputs],
                                     VDD, settle, period)

    def test_words_between_rising_edges(self):
        instants, words = self.recover()
        np.testing.assert_array_equal(words, self.words[:11])
        np.testing.assert_allclose(instants, self.rising[:11] + 4 * UI + 15e-12, atol=1e-15)

    def test_settling_drops_early_words(self):
        _, words = self.recover(settle=self.rising[3] - 1e-12)
        np.testing.assert_array_equal(words, self.words[3:11])
        _, words = self.recover(settle=self.rising[3] + 20e-12)
        np.testing.assert_array_equal(words, self.words[4:11])

    def test_threshold_at_half_vdd(self):
        _, words = self.recover(low=0.55, high=0.65)
        np.testing.assert_array_equal(words, self.words[:11])

    def test_wrong_clock_period_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "expected 6250.0 ps"):
            self.recover(period=16 * UI)

    def test_clock_glitch_fails(self):
        glitch = steps([self.rising[5] + 5 * UI, self.rising[5] + 5 * UI + 50e-12], [VDD, 0.0], 0.0,
                       20e-12, self.end)
        outputs = self.outputs(0.0, VDD)
        grid    = grid_of(self.ck, glitch, *outputs)
        ck      = np.maximum(on_grid(grid, self.ck), on_grid(grid, glitch))
        with self.assertRaisesRegex(measure.MeasureError, "clock period"):
            measure.recover_words(grid, ck, [on_grid(grid, o) for o in outputs], VDD, 0.0, 8 * UI)

    def test_too_few_edges_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "fewer than two rising clock edges"):
            self.recover(settle=self.rising[-1] - 1e-12)


# ============================================================================
# Alignment and error count
# ============================================================================

class AlignTests(unittest.TestCase):

    def setUp(self):
        self.sent = prbs7(300)

    def test_errors_at_known_places(self):
        received = self.sent[37:237].copy()
        received[[5, 66, 123, 199]] ^= 1
        self.assertEqual(measure.align(received, self.sent), (37, 4, 200))

    def test_quarter_wrong_is_the_limit(self):
        places = np.random.default_rng(3).permutation(200)
        received = self.sent[41:241].copy()
        received[places[:50]] ^= 1
        self.assertEqual(measure.align(received, self.sent), (41, 50, 200))
        received[places[50]] ^= 1
        with self.assertRaisesRegex(measure.MeasureError, "no alignment: best offset has 51 of 200"):
            measure.align(received, self.sent)

    def test_inverted_stream_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no alignment"):
            measure.align(1 - self.sent[10:210], self.sent)

    def test_too_few_bits_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "100 bits received, need at least 127"):
            measure.align(self.sent[10:110], self.sent)

    def test_sent_list_too_short_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "fewer than the 200 received"):
            measure.align(self.sent[:200], self.sent[:150], minimum_bits=100)

    def test_periodic_matches_need_a_time_bound(self):
        sent     = prbs7(600)
        received = sent[200:400]
        with self.assertRaisesRegex(measure.MeasureError, "ambiguous alignment: offsets 73, 200, 327"):
            measure.align(received, sent)
        self.assertEqual(measure.align(received, sent, latest_offset=250)[0], 200)
        self.assertEqual(measure.align(received, sent, latest_offset=199)[0], 73)
        with self.assertRaisesRegex(measure.MeasureError, "early enough"):
            measure.align(received, sent, latest_offset=-1)


# ============================================================================
# Eye at the sampler input
# ============================================================================

class EyeTests(unittest.TestCase):
    # Pad 0.2 to 0.6 V with 0.4 UI transitions centred on the UI boundaries.
    # VREF at a fraction f of the swing moves the crossings of the far level
    # by |f - 0.5| x 0.4 UI into the UI from each side.

    def setUp(self):
        self.bits  = prbs7(300)
        self.start = 2e-9
        self.end   = self.start + 302 * UI
        self.pad   = trapezoid(self.bits, self.start, 0.2, 0.6, 0.4 * UI, self.end)

    def eye(self, vref_level, pad=None, first=50, count=200, shift=0.0, common=None):
        pad  = self.pad if pad is None else pad
        grid = grid_of(pad, spacing=10e-12, end=self.end)
        pad_volts  = on_grid(grid, pad)
        vref_volts = np.full_like(grid, vref_level)
        if common is not None:
            pad_volts, vref_volts = pad_volts + common(grid), vref_volts + common(grid)
        start = self.start + (first + shift) * UI
        return measure.measure_eye(grid, pad_volts, vref_volts, self.bits[first:first + count], start, UI)

    def test_ones_limit_height(self):
        width, height, centre = self.eye(0.5)
        self.assertAlmostEqual(width, 0.8, delta=0.003)
        self.assertAlmostEqual(height, 0.2, delta=1e-6)
        self.assertAlmostEqual(centre, 0.5, delta=0.003)

    def test_zeros_limit_height(self):
        width, height, centre = self.eye(0.25)
        self.assertAlmostEqual(width, 0.7, delta=0.003)
        self.assertAlmostEqual(height, 0.1, delta=1e-6)
        self.assertAlmostEqual(centre, 0.5, delta=0.003)

    def test_anchor_error_is_swept_out(self):
        for shift in (0.3, -0.4):
            with self.subTest(shift=shift):
                width, height, centre = self.eye(0.5, shift=shift)
                self.assertAlmostEqual(width, 0.8, delta=0.003)
                self.assertAlmostEqual(height, 0.2, delta=1e-6)
                self.assertAlmostEqual(centre, 0.5 - shift, delta=0.003)

    def test_vref_taken_instant_by_instant(self):
        common = lambda times: 0.15 * np.sin(2 * np.pi * 0.9e9 * times)
        width, height, _ = self.eye(0.5, common=common)
        self.assertAlmostEqual(width, 0.8, delta=0.003)
        self.assertAlmostEqual(height, 0.2, delta=1e-6)

    def test_only_compared_bits_fold(self):
        # pad inverted outside bits 50 to 249
        corrupt = self.bits.copy()
        corrupt[:50] ^= 1
        corrupt[250:] ^= 1
        pad = trapezoid(corrupt, self.start, 0.2, 0.6, 0.4 * UI, self.end)
        width, height, _ = self.eye(0.5, pad=pad)
        self.assertAlmostEqual(width, 0.8, delta=0.003)
        self.assertAlmostEqual(height, 0.2, delta=1e-6)

    def test_closed_eye(self):
        width, height, _ = self.eye(0.7)
        self.assertEqual(width, 0.0)
        self.assertAlmostEqual(height, -0.2, delta=1e-6)

    def test_bits_outside_waveform_fail(self):
        for shift in (60.0, -60.0):
            with self.subTest(shift=shift), self.assertRaisesRegex(measure.MeasureError, "outside the waveform"):
                self.eye(0.5, shift=shift)

    def test_single_valued_bits_fail(self):
        grid = grid_of(self.pad)
        with self.assertRaisesRegex(measure.MeasureError, "no 1 or no 0"):
            measure.measure_eye(grid, on_grid(grid, self.pad), np.full_like(grid, 0.4),
                                np.ones(20, dtype=np.int8), self.start + 50 * UI, UI)


# ============================================================================
# Energy per bit
# ============================================================================

class EnergyTests(unittest.TestCase):

    def setUp(self):
        self.times = np.linspace(0.0, 200 * UI, 2001)

    def test_constant_supplies(self):
        ones = np.ones_like(self.times)
        core = (1.2 * ones, -1.0e-3 * ones)
        io   = (1.0 * ones, -0.5e-3 * ones)
        energy = measure.energy_per_bit(self.times, [core], 20 * UI, 120 * UI, 100)
        self.assertAlmostEqual(energy / (1.2e-3 * UI), 1.0, delta=1e-9)
        energy = measure.energy_per_bit(self.times, [core, io], 20 * UI, 120 * UI, 100)
        self.assertAlmostEqual(energy / (1.7e-3 * UI), 1.0, delta=1e-9)

    def test_pulse_counted_only_inside_window(self):
        # 10 mA triangles 4 UI wide at 50 UI (inside) and 150 UI (outside)
        pulse   = np.maximum(0.0, 1 - np.abs(self.times - 50 * UI) / (2 * UI))
        pulse  += np.maximum(0.0, 1 - np.abs(self.times - 150 * UI) / (2 * UI))
        current = -1.0e-3 - 10e-3 * pulse
        voltage = np.full_like(self.times, 1.2)
        energy  = measure.energy_per_bit(self.times, [(voltage, current)], 20.05 * UI, 120.05 * UI, 100)
        expected = 1.2 * (1.0e-3 * 100 * UI + 10e-3 * 2 * UI) / 100
        self.assertAlmostEqual(energy / expected, 1.0, delta=1e-9)

    def test_absorbing_supply_fails(self):
        ones = np.ones_like(self.times)
        with self.assertRaisesRegex(measure.MeasureError, "negative current"):
            measure.energy_per_bit(self.times, [(1.2 * ones, 1.0e-3 * ones)], 20 * UI, 120 * UI, 100)

    def test_window_outside_waveform_fails(self):
        ones = np.ones_like(self.times)
        with self.assertRaisesRegex(measure.MeasureError, "outside the waveform"):
            measure.energy_per_bit(self.times, [(1.2 * ones, -ones)], 150 * UI, 250 * UI, 100)


# ============================================================================
# Edge votes and L/R mismatches
# ============================================================================

class EdgeTests(unittest.TestCase):

    def test_held_cycle_starts(self):
        d_instants    = np.array([10.0, 20.0, 30.0, 40.0])
        edge_instants = np.array([5.0, 20.0, 25.0, 45.0])
        np.testing.assert_array_equal(measure.held_cycle_starts(d_instants, edge_instants, -1),
                                      [-1, 4, 4, 20])
        np.testing.assert_array_equal(measure.held_cycle_starts(d_instants, edge_instants, 1),
                                      [-1, 12, 12, 28])

    def test_votes_and_mismatches(self):
        d_bits = np.array([0, 1, 1, 0,  1, 0, 0, 1,  0, 1, 0, 1,  1], dtype=np.int8)
        starts = np.array([0, 4, 8, -1, 10])
        edge_words = np.array([
            # E0 E1 E2 E3  L  R
            [1, 1, 0, 1,   0, 1],   # late, -, late, late (E3 sees next D0)
            [0, 0, 1, 1,   0, 0],   # late, -, late, early
            [1, 1, 1, 1,   0, 1],   # late, early, late, -
            [0, 0, 0, 0,   0, 0],   # no held cycle
            [0, 0, 0, 0,   0, 0],   # cycle runs past the D bits
        ], dtype=np.int8)
        figures = measure.edge_statistics(d_bits, starts, edge_words)
        self.assertEqual(figures["edge_cycles"], 3)
        self.assertEqual(figures["late_votes"], 7)
        self.assertEqual(figures["early_votes"], 2)
        self.assertAlmostEqual(figures["e_balance"], 5 / 9)
        self.assertEqual(figures["l_mismatches"], 1)
        self.assertEqual(figures["r_mismatches"], 3)

    def test_early_clock_votes_negative(self):
        d_bits = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=np.int8)
        edge_words = np.array([[0, 1, 0, 1, 0, 0], [0, 1, 0, 1, 0, 0]], dtype=np.int8)
        figures = measure.edge_statistics(d_bits, np.array([0, 4]), edge_words)
        self.assertEqual((figures["early_votes"], figures["late_votes"]), (8, 0))
        self.assertEqual(figures["e_balance"], -1.0)

    def test_no_transitions_fail(self):
        d_bits = np.zeros(9, dtype=np.int8)
        with self.assertRaisesRegex(measure.MeasureError, "no edge votes"):
            measure.edge_statistics(d_bits, np.array([0, 4]), np.zeros((2, 6), dtype=np.int8))

    def test_no_usable_cycle_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no edge word"):
            measure.edge_statistics(np.zeros(9, dtype=np.int8), np.array([-1, 8]),
                                    np.zeros((2, 6), dtype=np.int8))


# ============================================================================
# Data clock offset from the edge votes
# ============================================================================

class OffsetTests(unittest.TestCase):
    # Crossings spread about bit boundaries 0.02 UI after start + k UI, so a
    # fold that does not wrap at the eye centre splits them at phase 0.
    START    = 5e-9
    BOUNDARY = 0.02
    CENTRE   = 0.52

    def crossings(self, spread_ui):
        """Spread (UI) about the boundaries, scattered over 300 UI in a fixed order."""
        spread = np.asarray(spread_ui)
        where  = np.random.default_rng(11).permutation(len(spread)) % 300
        return self.START + (where + self.BOUNDARY + spread) * UI

    def offset(self, spread_ui, late_fraction, centre=CENTRE):
        return measure.d0_offset(self.crossings(spread_ui), self.START, centre, UI, late_fraction)

    def test_balanced_votes_give_zero(self):
        spread = 0.1 * (np.arange(2001) / 2000) ** 4
        codes, bounded = self.offset(spread, 0.5)
        self.assertAlmostEqual(codes, 0.0, delta=1e-9)
        self.assertEqual(bounded, 0)

    def test_gaussian_spread(self):
        # 3 codes sigma; the 0.84 quantile is 0.9945 sigma
        normal = statistics.NormalDist()
        spread = np.array([normal.inv_cdf((i + 0.5) / 4001) for i in range(4001)]) * 3 / 32
        late, _ = self.offset(spread, 0.84)
        early, _ = self.offset(spread, 0.16)
        self.assertAlmostEqual(late, 3 * normal.inv_cdf(0.84), delta=0.01)
        self.assertAlmostEqual(early, -3 * normal.inv_cdf(0.84), delta=0.01)

    def test_skewed_spread_measured_from_median(self):
        # 0.2 UI x u^4: quantile q at 0.2 q^4 UI, median 0.0125 UI, mean 0.04 UI
        spread = 0.2 * (np.arange(4001) / 4000) ** 4
        codes, bounded = self.offset(spread, 0.84)
        self.assertAlmostEqual(codes, 0.2 * (0.84 ** 4 - 0.5 ** 4) * 32, delta=0.005)
        self.assertEqual(bounded, 0)
        codes, _ = self.offset(spread, 0.16)
        self.assertAlmostEqual(codes, 0.2 * (0.16 ** 4 - 0.5 ** 4) * 32, delta=0.005)

    def test_centre_taken_modulo_one_ui(self):
        spread = np.linspace(-0.125, 0.125, 1001)
        for centre in (self.CENTRE - 1, self.CENTRE, self.CENTRE + 1, self.CENTRE + 0.3):
            with self.subTest(centre=centre):
                codes, _ = self.offset(spread, 0.84, centre=centre)
                self.assertAlmostEqual(codes, 0.68 * 4, delta=1e-9)

    def test_one_sided_votes_are_bounded(self):
        # uniform over +-4 codes
        spread = np.linspace(-0.125, 0.125, 1001)
        for fraction, expected in ((1.0, 4.0), (0.0, -4.0)):
            with self.subTest(fraction=fraction):
                codes, bounded = self.offset(spread, fraction)
                self.assertAlmostEqual(codes, expected, delta=1e-9)
                self.assertEqual(bounded, 1)
        codes, bounded = self.offset(spread, 0.999)
        self.assertAlmostEqual(codes, 3.992, delta=1e-9)
        self.assertEqual(bounded, 0)

    def test_garbled_input_fails(self):
        spread = np.linspace(-0.1, 0.1, 11)
        with self.assertRaisesRegex(measure.MeasureError, "no crossings"):
            measure.d0_offset(np.array([]), self.START, self.CENTRE, UI, 0.5)
        for fraction in (float("nan"), -0.01, 1.01, float("inf")):
            with self.subTest(fraction=fraction), self.assertRaisesRegex(measure.MeasureError, "outside 0 to 1"):
                self.offset(spread, fraction)
        crossings = self.crossings(spread)
        crossings[3] = np.nan
        with self.assertRaisesRegex(measure.MeasureError, "not finite"):
            measure.d0_offset(crossings, self.START, self.CENTRE, UI, 0.5)
        with self.assertRaisesRegex(measure.MeasureError, "not finite"):
            measure.d0_offset(self.crossings(spread), self.START, float("nan"), UI, 0.5)
        with self.assertRaisesRegex(measure.MeasureError, "not positive"):
            measure.d0_offset(self.crossings(spread), self.START, self.CENTRE, 0.0, 0.5)

    def test_zero_crossings(self):
        # 1 GHz sine crossing zero every 0.5 ns from 0, one sample exactly at zero
        times  = np.linspace(0.0, 4e-9, 4001)
        values = np.sin(2 * np.pi * 1e9 * times)
        values[1500] = 0.0
        found = measure.zero_crossings(times, values, 0.9e-9, 3.0e-9)
        np.testing.assert_allclose(found, [1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9], atol=1e-15)

    def test_offset_from_pad_crossings(self):
        # VREF at a quarter of the swing: rising crossings 0.1 UI early,
        # falling 0.1 UI late (see EyeTests); 51 rising and 52 falling
        bits  = prbs7(300)
        first, count, start = 50, 197, 2e-9
        end   = start + 302 * UI
        pad   = trapezoid(bits, start, 0.2, 0.6, 0.4 * UI, end)
        grid  = grid_of(pad, spacing=10e-12, end=end)
        difference = on_grid(grid, pad) - 0.3
        anchor = start + (first + 0.3) * UI
        _, _, centre = measure.measure_eye(grid, on_grid(grid, pad), np.full_like(grid, 0.3),
                                           bits[first:first + count], anchor, UI)
        crossings = measure.zero_crossings(grid, difference, anchor + centre * UI,
                                           anchor + (centre + count - 1) * UI)
        compared = bits[first:first + count]
        rising   = int(np.count_nonzero(compared[1:] > compared[:-1]))
        falling  = int(np.count_nonzero(compared[1:] < compared[:-1]))
        self.assertEqual((rising, falling, len(crossings)), (51, 52, 103))
        # median in the falling group
        median = 0.1
        codes, bounded = measure.d0_offset(crossings, anchor, centre, UI, 0.0)
        self.assertAlmostEqual(codes, (-0.1 - median) * 32, delta=0.01)
        self.assertEqual(bounded, 1)
        codes, bounded = measure.d0_offset(crossings, anchor, centre, UI, 1.0)
        self.assertAlmostEqual(codes, (0.1 - median) * 32, delta=0.01)
        self.assertEqual(bounded, 1)


# ============================================================================
# Command line on a synthetic lane
# ============================================================================

class CommandTests(unittest.TestCase):
    # Sent bit k begins at the pad at PAD_START + k UI. D word m holds sent
    # bits BASE + 8m to BASE + 8m + 7 and is launched 3 UI after its last bit
    # has passed the pad. Every second D edge launches an edge word, which
    # holds the cycle three cycles before that D word. The pad carries a
    # start-up offset over the first 30 UI, before the compared bits.
    PAD_START = 0.7e-9
    BASE      = 5
    SETTLE_UI = 60
    FLIPS     = [10, 100, 251]
    OFFSET_C  = -3

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.folder.name)
        sent   = prbs7(600)
        end    = cls.PAD_START + 420 * UI
        ramp   = 30e-12

        # D words
        rising = cls.PAD_START + (cls.BASE + 8 * np.arange(60) + 11) * UI + 13e-12
        rising = rising[rising + ramp < end]
        first  = int(np.flatnonzero(rising >= cls.SETTLE_UI * UI)[0])
        cls.bits    = 8 * (len(rising) - 1 - first)
        cls.offset  = cls.BASE + 8 * first
        line        = sent.copy()
        line[cls.offset + np.array(cls.FLIPS)] ^= 1
        d_levels    = [line[cls.BASE + 8 * np.arange(len(rising)) + i] * VDD for i in range(8)]
        d_outputs   = [steps(rising + 80e-12, levels, 0.0, ramp, end) for levels in d_levels]

        # edge words
        held   = cls.BASE + 8 * np.arange(0, len(rising), 2) + 4 * cls.OFFSET_C
        edges  = np.zeros((len(held), 6), dtype=np.int8)
        low, high = cls.offset, cls.offset + cls.bits
        cls.early = cls.late = cls.cycles = cls.l_miss = cls.r_miss = 0
        edge_rising = rising[::2] + 5e-12
        for p, start in enumerate(held):
            d = line[start:start + 5] if start >= 0 else np.zeros(5, dtype=np.int8)
            late = p % 3 != 0
            edges[p, :4] = d[1:] if late else d[:4]
            edges[p, 4]  = d[0] ^ (p % 5 == 0)
            edges[p, 5]  = d[0] ^ (p % 4 == 1)
            read = p + 1 < len(edge_rising) and edge_rising[p] >= cls.SETTLE_UI * UI
            if read and start >= low and start + 4 < high:
                moves = int(np.count_nonzero(d[1:] != d[:4]))
                cls.late  += moves if late else 0
                cls.early += 0 if late else moves
                cls.cycles += 1
                cls.l_miss += int(p % 5 == 0)
                cls.r_miss += int(p % 4 == 1)
        e_outputs = [steps(edge_rising + 90e-12, edges[:, i] * VDD, 0.0, ramp, end) for i in range(6)]

        # clocks, pad, VREF and supplies
        ck320 = clock(rising, 4 * UI, ramp, end)
        ck160 = clock(edge_rising, 8 * UI, ramp, end)
        pad   = trapezoid(sent, cls.PAD_START, 0.25, 0.95, 0.3 * UI, end)
        grid  = grid_of(ck320, ck160, pad, *d_outputs, *e_outputs, spacing=20e-12, end=end)
        common = 0.03 * np.sin(2 * np.pi * 0.7e9 * grid)
        startup = np.where(grid < cls.PAD_START + 30 * UI, 0.4, 0.0)
        columns = {
            "v(ck320)": on_grid(grid, ck320),
            "v(ck160)": on_grid(grid, ck160),
            "v(rxpad)": on_grid(grid, pad) + common + startup,
            "v(vref)":  0.75 + common,
            "vdd_src":  np.full_like(grid, 1.2),
            "i(Vrx)":   np.full_like(grid, -2.0e-3),
            "vddq":     np.full_like(grid, 1.2),
            "vtx#branch": np.full_like(grid, -0.5e-3),
        }
        for i, output in enumerate(d_outputs):
            columns[f"v(q{i})"] = on_grid(grid, output)
        for name, output in zip(["qe0", "qe1", "qe2", "qe3", "ql", "qr"], e_outputs):
            columns[f"v({name})"] = on_grid(grid, output)
        cls.waves = folder / "lane.txt"
        write_wrdata(cls.waves, grid, columns)
        cls.sent_bits = sent
        cls.sent = folder / "sent.txt"
        cls.sent.write_text("".join(map(str, sent)) + "\n")
        cls.inverted = folder / "inverted.txt"
        cls.inverted.write_text("".join(str(1 - bit) for bit in sent) + "\n")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_command(self, waves=None, sent=None, extra=()):
        # pad time given 0.1 UI late, as from a rough channel delay
        command = [sys.executable, str(SCRIPT), str(waves or self.waves), "--sent", str(sent or self.sent),
                   "--ui", str(UI), "--vdd", str(VDD), "--settle-ui", str(self.SETTLE_UI),
                   "--pad-bit-time", str(self.PAD_START + 0.1 * UI),
                   "--supply", "vdd_src", "i(vrx)", "--supply", "vddq", "i(vtx)",
                   "--edge-cycle-offset", str(self.OFFSET_C), *extra]
        return subprocess.run(command, capture_output=True, text=True)

    def test_figures(self):
        result = self.run_command()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        self.assertEqual(figures["bits_compared"], self.bits)
        self.assertEqual(figures["bit_errors"], len(self.FLIPS))
        self.assertEqual(figures["bit_offset"], self.offset)
        # VREF at 5/7 of the swing: ones open 1 - 2 x (5/7 - 1/2) x 0.3 UI
        self.assertAlmostEqual(figures["eye_width_ui"], 1 - 0.6 * (5 / 7 - 0.5), delta=0.003)
        self.assertAlmostEqual(figures["eye_height_mv"], 400.0, delta=0.01)
        self.assertAlmostEqual(figures["eye_centre_ui"], 0.4, delta=0.003)
        self.assertAlmostEqual(figures["energy_pj_per_bit"], 3.0e-3 * UI * 1e12, delta=1e-5)
        self.assertGreater(self.cycles, 10)
        self.assertEqual(figures["edge_cycles"], self.cycles)
        self.assertEqual(figures["early_votes"], self.early)
        self.assertEqual(figures["late_votes"], self.late)
        self.assertAlmostEqual(figures["e_balance"], (self.late - self.early) / (self.late + self.early),
                               delta=1e-5)
        self.assertEqual(figures["l_mismatches"], self.l_miss)
        self.assertEqual(figures["r_mismatches"], self.r_miss)

        # Rising crossings of VREF at 5/7 of the swing lie (5/7 - 1/2) x 0.3 UI
        # after the boundary, falling ones as far before it.
        compared = self.sent_bits[self.offset:self.offset + self.bits]
        moves    = compared[1:].astype(int) - compared[:-1]
        phases   = (5 / 7 - 0.5) * 0.3 * moves[moves != 0]
        fraction = self.late / (self.late + self.early)
        expected = (np.quantile(phases, fraction) - np.quantile(phases, 0.5)) * 32
        self.assertGreater(abs(expected), 1.0)
        self.assertAlmostEqual(figures["d0_offset_codes"], expected, delta=1e-3)
        self.assertEqual(figures["d0_offset_bounded"], 0)
        names = list(figures)
        self.assertEqual(names[names.index("e_balance") + 1:names.index("e_balance") + 3],
                         ["d0_offset_codes", "d0_offset_bounded"])

    def test_two_segments(self):
        # the same segment twice: counts add, the eye and energy per bit stay
        single = self.figures(self.run_command())
        command = [sys.executable, str(SCRIPT), str(self.waves), str(self.waves),
                   "--sent", str(self.sent), str(self.sent),
                   "--ui", str(UI), "--vdd", str(VDD), "--settle-ui", str(self.SETTLE_UI),
                   "--pad-bit-time", str(self.PAD_START + 0.1 * UI), str(self.PAD_START + 0.1 * UI),
                   "--supply", "vdd_src", "i(vrx)", "--supply", "vddq", "i(vtx)",
                   "--edge-cycle-offset", str(self.OFFSET_C)]
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        double = self.figures(result)
        for name in ("bits_compared", "bit_errors", "edge_cycles", "early_votes", "late_votes",
                     "l_mismatches", "r_mismatches"):
            self.assertEqual(double[name], 2 * single[name], name)
        for name in ("eye_width_ui", "eye_height_mv", "eye_centre_ui", "energy_pj_per_bit",
                     "e_balance", "d0_offset_codes"):
            self.assertAlmostEqual(double[name], single[name], delta=1e-6, msg=name)
        self.assertEqual(double["bit_offset_2"], single["bit_offset"])

        # a segment without its sent bits
        result = subprocess.run(command[:5] + command[6:], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_worse_segment_sets_the_eye(self):
        # a second segment whose pad is shifted 0.1 UI late cuts the common eye
        # from either order
        shifted = pathlib.Path(self.folder.name) / "shifted.txt"
        text = self.waves.read_text().splitlines()
        names = text[0].split()
        column = names.index("v(rxpad)")
        rows = [line.split() for line in text[1:]]
        times = np.array([float(row[0]) for row in rows])
        pad = np.array([float(row[column]) for row in rows])
        moved = np.interp(times - 0.1 * UI, times, pad)
        for row, value in zip(rows, moved):
            row[column] = f"{value:.9e}"
        shifted.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
        single = self.figures(self.run_command())
        for order in ((self.waves, shifted), (shifted, self.waves)):
            with self.subTest(order=[path.name for path in order]):
                command = [sys.executable, str(SCRIPT), *map(str, order),
                           "--sent", str(self.sent), str(self.sent),
                           "--ui", str(UI), "--vdd", str(VDD), "--settle-ui", str(self.SETTLE_UI),
                           "--pad-bit-time", str(self.PAD_START + 0.1 * UI), str(self.PAD_START + 0.1 * UI)]
                result = subprocess.run(command, capture_output=True, text=True)
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = self.figures(result)
                self.assertAlmostEqual(figures["eye_width_ui"], single["eye_width_ui"] - 0.1, delta=0.01)

    @staticmethod
    def figures(result):
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures

    def test_bad_inputs_fail(self):
        cases = {
            "missing file":    dict(waves=CASES / "no_such_file.txt"),
            "NaN":             dict(waves=CASES / "wrdata_nan.txt"),
            "not a number":    dict(waves=CASES / "wrdata_text.txt"),
            "time backwards":  dict(waves=CASES / "wrdata_time_backwards.txt"),
            "garbled sent":    dict(sent=CASES / "sent_garbled.txt"),
            "missing column":  dict(extra=["--pad-node", "rxpin"]),
            "too few bits":    dict(extra=["--min-bits", "1000"]),
            "no alignment":    dict(sent=self.inverted),
            "bad number":      dict(extra=["--ui", "fast"]),
        }
        for name, arguments in cases.items():
            with self.subTest(case=name):
                result = self.run_command(**arguments)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("error", result.stderr)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
