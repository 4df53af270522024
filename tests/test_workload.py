# Packet workload replay
import pytest

from issra import model, workload


def parameters(near_byte_pj=0.0, far_byte_pj=0.0):
    read = model.ReadEnergy(fixed_dynamic_pj=0.1, rise_pj=0.05, fall_pj=0.01, pair_pj=0.0, address_low_pj=0.0,
                            address_high_pj=0.0, leakage_uw=0.0)
    write = model.WriteEnergy(fixed_dynamic_pj=0.2, bus_pj=0.0, flip_pj=0.0, address_pj=0.0, leakage_uw=0.0,
                              near_byte_pj=near_byte_pj, far_byte_pj=far_byte_pj)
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


def test_masks_set_the_write_energy_and_the_read_word():
    print("mask 0 writes nothing and costs the fixed write energy, so the row and its reads stay still")
    words = model.packet(0xFFFF, 4, [])
    figures = workload.summary(parameters(0.03, 0.05), words, 4, [0] * 4)
    assert figures["write_pj_per_word"] == pytest.approx(0.2)
    assert figures["bytes_written_per_word"] == 0
    assert figures["read_pj_per_word"] == pytest.approx(0.1)
    assert figures["slowest_access_ns"] == 0.0

    # bytes alternate near and far, each word's write pays its own byte's line
    figures = workload.summary(parameters(0.03, 0.05), words, 4, workload.word_masks([1, 2], 4))
    assert figures["write_pj_per_word"] == pytest.approx(0.2 + (0.03 + 0.05) / 2)
    assert figures["bytes_written_per_word"] == 1
    figures = workload.summary(parameters(0.03, 0.05), words, 4)
    assert figures["write_pj_per_word"] == pytest.approx(0.2 + 0.08)


def test_mask_pattern_repeats_over_the_packet():
    assert workload.word_masks([1, 2, 3], 7) == [1, 2, 3, 1, 2, 3, 1]
    assert workload.mask_pattern("0x1,2,3") == [1, 2, 3]
    with pytest.raises(model.ModelError):
        workload.word_masks([4], 3)
    with pytest.raises(model.ModelError):
        workload.word_masks([], 3)


def test_command_takes_masks(tmp_path, capsys):
    path = tmp_path / "model.json"
    model.save_parameters(path, parameters(0.03, 0.05))
    assert workload.main([str(path), "--payload-words", "8", "--preamble-words", "2", "--masks", "1,2"]) == 0
    output = capsys.readouterr().out
    assert "byte masks 1,2" in output
    assert "bytes_written_per_word = 1" in output
    assert workload.main([str(path), "--masks", "5"]) == 1
    assert "not a byte mask" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        workload.main([str(path), "--masks", "near"])
