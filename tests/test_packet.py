import pytest

from cumora import packet


def test_frame_bits_least_significant_first():
    assert packet.bits([0x4E]) == [0, 0, 1, 1, 1, 0, 0, 1, 0, 1]
    assert packet.bits([0x01]) == [0, 1, 0, 0, 0, 0, 0, 0, 0, 1]


def test_test_packet_keeps_the_carrier_on_for_ten_bits():
    assert packet.carrier_on([0x4E, 0xAF, 0xFD]) == pytest.approx(100e-6)
    assert packet.carrier_on([0x4E, 0x00, 0x4E]) == pytest.approx(190e-6)


def test_envelope_levels_at_bit_centres():
    points = packet.envelope([0x4E, 0x00])
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)

    def level(time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    line = packet.bits([0x4E, 0x00])
    for index, value in enumerate(line):
        assert level((index + 0.5) * packet.BIT) == (1.0 if value == 0 else 0.0)


def test_edges_start_on_the_bit_boundary():
    points = packet.envelope([0xFE])  # start bit and bit 0 on, then off
    assert points[:4] == [(0.0, 0.0), (pytest.approx(1e-6), 1.0), (pytest.approx(20e-6), 1.0),
                          (pytest.approx(21e-6), 0.0)]


def test_include_is_a_subcircuit_with_a_start_delay():
    text = packet.include("n_af", [0x4E, 0xAF, 0xFD])
    assert ".subckt packet_n_af ENV start=0" in text
    assert "td={start}" in text and text.rstrip().endswith(".ends packet_n_af")
