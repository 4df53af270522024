# Packet workload replay
import pytest

from issra import model, workload


def parameters():
    read = model.ReadEnergy(fixed_dynamic_pj=0.1, rise_pj=0.05, fall_pj=0.01, pair_pj=0.0, address_low_pj=0.0,
                            address_high_pj=0.0, leakage_uw=0.0)
    write = model.WriteEnergy(fixed_dynamic_pj=0.2, bus_pj=0.0, flip_pj=0.0, address_pj=0.0, leakage_uw=0.0)
    rising = [model.Part("path", 1.5)]
    falling = [model.Part("path", 1.2)]
    return model.Parameters("typ", rising, falling, read, write)


def test_repeated_words_cost_only_the_fixed_read_energy():
    words = model.packet(0xAAAA, 10, [])
    figures = workload.summary(parameters(), words, 10)
    assert figures["preamble_read_pj_per_word"] == pytest.approx(0.1)
    assert figures["write_pj_per_word"] == pytest.approx(0.2)


def test_payload_pays_for_its_rising_and_falling_bits():
    # 0x0000 then 0xFFFF then 0x0000: 16 rises, then 16 falls
    words = model.packet(0x0000, 2, [0xFFFF, 0x0000])
    figures = workload.summary(parameters(), words, 2)
    assert figures["payload_read_pj_per_word"] == pytest.approx((0.1 + 16 * 0.05 + 0.1 + 16 * 0.01) / 2)
    assert figures["slowest_access_ns"] == pytest.approx(1.5)


def test_payload_is_fixed_by_its_seed():
    assert workload.payload_words(5, 1) == workload.payload_words(5, 1)
    assert workload.payload_words(5, 1) != workload.payload_words(5, 2)
    assert all(0 <= word <= 0xFFFF for word in workload.payload_words(100, 3))


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert workload.main([str(tmp_path / "model.json")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_parameter_file_fails(tmp_path, capsys):
    garbled = tmp_path / "model.json"
    garbled.write_text('{"corner": "typ", "access": {}}')
    assert workload.main([str(garbled)]) == 1
    assert "not a model parameter set" in capsys.readouterr().err
