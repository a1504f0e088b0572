from best_tail.arrays import OFFSETS, PINS, buffers, ports, rows_for, signoff_table, verilog


def test_committed_signoff_table_is_the_generated_one(root):
    assert (root / "signoff" / "arrays.toml").read_text() == signoff_table()


def test_rows_of_an_array_end_level():
    widths = {"mcml_buf_x1": 11, "mcml_fill_1": 1, "mcml_fill_2": 2}
    for offset in OFFSETS:
        lower, upper = rows_for(offset)
        assert sum(widths[name] for name in lower) == sum(widths[name] for name in upper)
        assert upper[0] == ("mcml_buf_x1" if offset == 0 else f"mcml_fill_{offset}")


def test_every_buffer_is_brought_out():
    for offset in OFFSETS:
        names = ports(offset).split()
        assert len(buffers(offset)) == 6
        assert len(names) == 6 * len(PINS) + 6
        assert len(set(names)) == len(names)
        assert verilog(offset).count("assign") == 12
