import pytest

from stab.opening import values


def test_values_read_back():
    text = "fs_open_us = 13.0000\nready_us = 15.0000\nrecovery_us = 6172.50\n"
    assert values(text, ["fs_open_us", "recovery_us"]) == {"fs_open_us": 13.0, "recovery_us": 6172.5}


def test_missing_value_fails():
    with pytest.raises(ValueError, match="ready_us"):
        values("fs_open_us = 13.0\n", ["fs_open_us", "ready_us"])


def test_base_that_never_returned_fails():
    with pytest.raises(ValueError, match="did not come back"):
        values("recovery_us = failed\n", ["recovery_us"])


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        values("recovery_us = 6.1.2\n", ["recovery_us"])
