"""Row 5 on both bands under the tree's law, from band-pair records (benches/band_law.py)."""
import json

import pytest

from tests.bench_module import load

law = load("band_law")

TH = (1280, 1041, 846, 688, 559, 455, 370)


def test_law_code_known_answer():
    assert law.law_code(1296, TH) == 0
    assert law.law_code(1279.5, TH) == 1
    assert law.law_code(700, TH) == 3
    assert law.law_code(688, TH) == 3           # S equal to a threshold takes the lower code
    assert law.law_code(369, TH) == 7
    for bad in (0, -5, float("nan"), None, "700"):
        with pytest.raises(law.LawError):
            law.law_code(bad, TH)


def band(n, b, slope, kept, figures, code=3):
    """A band record whose figures at code k are figures[k] = (f_min, f_max) in MHz."""
    codes = {str(k): dict(f_c=1e6 * (lo + hi) / 2, f_min=1e6 * lo, f_max=1e6 * hi, pm_min=60.0 + k)
             for k, (lo, hi) in enumerate(figures)}
    return dict(n=n, band=b, kept=kept, slope=slope, code=code, codes=codes)


def run_of(*bands):
    return dict(corner="ff_hot", wire_scale=2.0, vdd=0.735, bands=list(bands))


def ladder(f0):
    return [(f0 * 1.21 ** k, 1.04 * f0 * 1.21 ** k) for k in range(8)]


def test_under_law_takes_the_figures_at_the_laws_code():
    # S 700 takes code 3 and S 400 code 6 under TH: 4 MHz 1.21^3 = 7.09 MHz and
    # 2.5 MHz 1.21^6 = 7.91 MHz at their f_min, 4% more at f_max
    got = law.under_law(run_of(band(8, 16, 700, True, ladder(4.0)), band(8, 15, 400, False, ladder(2.5))), TH)
    assert [c["code"] for c in got] == [3, 6]
    assert got[0]["f_min"] == pytest.approx(4e6 * 1.21 ** 3)
    assert got[1]["f_max"] == pytest.approx(1.04 * 2.5e6 * 1.21 ** 6)
    assert got[1]["pm_min"] == 66.0 and got[1]["run_code"] == 3


def test_under_law_worst_over_both_bands_in_both_orders():
    a = band(9, 19, 360, True, ladder(1.5))          # code 7: 5.70 to 5.92 MHz
    b = band(9, 20, 960, False, ladder(6.0))         # code 2: 8.78 to 9.14 MHz
    for bands in ((a, b), (b, a)):
        ext = law.rows.pair_extremes(law.under_law(run_of(*bands), TH))
        assert ext["f_min"] == pytest.approx(1.5e6 * 1.21 ** 7) and ext["at_min"] == (9, 19)
        assert ext["f_max"] == pytest.approx(1.04 * 6e6 * 1.21 ** 2) and ext["at_max"] == (9, 20)


def test_under_law_missing_code_fails():
    b = band(8, 16, 700, True, ladder(4.0))
    del b["codes"]["3"]
    with pytest.raises(law.LawError):
        law.under_law(run_of(b), TH)
    b = band(8, 16, 700, True, ladder(4.0))
    b["codes"]["3"] = None                          # the loop did not cross once there
    with pytest.raises(law.LawError):
        law.under_law(run_of(b), TH)


def test_fit_power_known_answer():
    s = [300, 600, 900, 1200]
    a, e, r = law.fit_power(s, [0.32 * (x / 600) ** -0.16 for x in s], 600)
    assert (a, e) == (pytest.approx(0.32), pytest.approx(-0.16)) and r < 1e-9
    a, e, r = law.fit_power([300, 1200], [0.40, 0.20], 600)
    assert e == pytest.approx(-0.5) and a == pytest.approx(0.40 / 2 ** 0.5)
    for s, y in (([600], [0.3]), ([600, 900], [0.3, -0.1]), ([600, 900], [0.3, float("nan")])):
        with pytest.raises(law.LawError):
            law.fit_power(s, y, 600)


def test_load_garbled_record_fails(tmp_path):
    with pytest.raises(law.LawError):
        law.load(tmp_path)                           # no record
    (tmp_path / "band_pair.json").write_text("{\"corner\": \"ff_hot\", ")
    with pytest.raises(law.LawError):
        law.load(tmp_path)
    (tmp_path / "band_pair.json").write_text(json.dumps(dict(corner="fast", bands=[])))
    with pytest.raises(law.LawError):
        law.load(tmp_path)
    (tmp_path / "band_pair.json").write_text(json.dumps(dict(corner="ff_hot", wire_scale=1.0, bands=[])))
    with pytest.raises(law.LawError):
        law.load(tmp_path)
    (tmp_path / "band_pair.json").write_text(json.dumps(run_of(band(8, 16, 700, True, ladder(4.0)))))
    assert law.load(tmp_path)["vdd"] == 0.735


def test_terms_known_answer():
    # the measured loop runs 10 % above the law's nominal loop at S 700, code 3,
    # steps 1.21 a code, and spreads -3 to +4 % over the passives
    from model import loopplan
    nominal = [loopplan.crossover(700, k) for k in range(8)]
    b = band(8, 16, 700, True, [(0, 0)] * 8)
    b["codes"] = {str(k): dict(f_c=1.1 * nominal[3] * 1.21 ** (k - 3), f_min=0.97 * 1.1 * nominal[3] * 1.21 ** (k - 3),
                                f_max=1.04 * 1.1 * nominal[3] * 1.21 ** (k - 3), pm_min=65.0) for k in range(8)}
    t = law.terms(run_of(b), TH)
    assert t["step"] == (pytest.approx(1.21), pytest.approx(1.21))
    assert t["law"] == (pytest.approx(1.1), pytest.approx(1.1))
    assert t["passives_low"][0] == pytest.approx(0.97) and t["passives_high"][1] == pytest.approx(1.04)
    # at code 7 the step is taken from code 6, and a missing neighbour code fails
    b7 = dict(b, slope=300)
    assert law.terms(run_of(b7), TH)["step"][0] == pytest.approx(1.21)
    del b7["codes"]["6"]
    with pytest.raises(law.LawError):
        law.terms(run_of(b7), TH)


def test_terms_in_both_orders():
    from model import loopplan

    def scaled(slope, ratio):
        nominal = loopplan.crossover(slope, law.law_code(slope, TH))
        k0 = law.law_code(slope, TH)
        b = band(8, 16, slope, True, [(0, 0)] * 8)
        b["codes"] = {str(k): dict(f_c=ratio * nominal * 1.2 ** (k - k0), f_min=ratio * nominal * 1.2 ** (k - k0),
                                   f_max=ratio * nominal * 1.2 ** (k - k0), pm_min=65.0) for k in range(8)}
        return b
    a, b = scaled(700, 0.95), scaled(400, 1.12)
    for bands in ((a, b), (b, a)):
        assert law.terms(run_of(*bands), TH)["law"] == (pytest.approx(0.95), pytest.approx(1.12))


def test_centre_rho_known_answer():
    from model import loopplan
    for rho in (0.28, 0.36):
        f = loopplan.crossover(700, 3, rho)
        assert law.centre_rho(700, 3, f) == pytest.approx(rho, rel=1e-6)
    # a higher centre needs a higher rho, by about the ratio (the zero takes a share)
    assert 1.1 < law.centre_rho(700, 3, 1.2 * loopplan.crossover(700, 3, 0.3)) / 0.3 < 1.3
    with pytest.raises(law.LawError):
        law.centre_rho(700, 3, 1e9)
