import pytest

from model.fits import FitError, from_record
from synthetic_fits import changed, record


def with_restart(fits_record):
    fits_record["restart_error_s"] = {str(n): [-13.7e-9, -9.6e-9 + 0.1e-9 * n] for n in range(12, 17)}
    fits_record["wake_s"] = 120e-9


def test_restart_errors_read():
    fits = from_record(changed(record(), with_restart))
    assert fits.restart_error[12] == pytest.approx((-13.7e-9, -8.4e-9))
    assert fits.restart_error[16] == pytest.approx((-13.7e-9, -8.0e-9))
    assert fits.wake == pytest.approx(120e-9)


def test_restart_errors_are_optional():
    fits = from_record(record())
    assert fits.restart_error is None and fits.wake is None


@pytest.mark.parametrize("change, message", [
    (lambda r: r["restart_error_s"].pop("13"), "restart errors must be given for N = 12 to 16"),
    (lambda r: r.update(restart_error_s=[-1e-9] * 5), "restart errors must be given for N = 12 to 16"),
    (lambda r: r["restart_error_s"].update({"14": []}), "restart error list is empty"),
    (lambda r: r["restart_error_s"].update({"15": [-1e-9, "fast"]}), "'fast', not a number"),
    (lambda r: r["restart_error_s"].update({"16": -1e-9}), "no list 16"),
    (lambda r: r.update(wake_s=0.0), "wake_s is 0.0, not positive"),
    (lambda r: r.update(wake_s="120n"), "wake_s is '120n', not a number"),
])
def test_garbled_restart_fails(change, message):
    def garble(fits_record):
        with_restart(fits_record)
        change(fits_record)

    with pytest.raises(FitError, match=message):
        from_record(changed(record(), garble))
