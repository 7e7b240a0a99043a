import pytest

from ztc import ZtcError, characterise, kit, ngspice
from ztc.characterise import Run
from ztc.extract import channel, gm_id_point

TEMPS = (-40, 27, 125)
RUN = Run("sg13_lv_nmos", 2.0, 4.0, 1, "tt", TEMPS)


@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    folder = root / "kit" / "run" / RUN.name()
    folder.mkdir(parents=True)
    (folder / "stale.txt").write_text("left by an earlier run\n")
    (folder / "sweep_5.txt").write_text("v-sweep vgate idrain gm\n")
    paths = characterise.characterise(["sg13_lv_nmos"], ["tt"], [(2.0, 4.0, 1)], list(TEMPS), 2, root)
    return root, folder, paths


def write_outputs(folder, temps):
    for temp in temps:
        lines = [" ".join(characterise.VECTORS)]
        lines += [f" {vg:.8e} {vg:.8e} {1e-6 * (1 + vg):.8e} {1e-6:.8e} {1e-12:.8e} " for vg in characterise.grid()]
        (folder / f"sweep_{temp:g}.txt").write_text("\n".join(lines) + "\n")


# REAL RUN THROUGH THE POOL
def test_view_reads_back(real_run):
    root, _, paths = real_run
    assert paths == [root / "kit" / "sg13_lv_nmos_tt.csv"]
    lines = paths[0].read_text().splitlines()
    assert lines[0] == "w_um,l_um,fingers,temp_c,vg_v,id_a,gm_s,ib_a"
    assert len(lines) == 1 + len(TEMPS) * kit.SWEEP_POINTS

    sweeps = characterise.read_sweeps(paths[0])
    assert list(sweeps) == [(2.0, 4.0, 1)]
    assert sorted(sweeps[2.0, 4.0, 1]) == list(TEMPS)
    for temp, (vg, current, gm, bulk) in sweeps[2.0, 4.0, 1].items():
        assert len(vg) == len(current) == len(gm) == len(bulk) == 801
        assert (vg[0], vg[-1]) == (-0.4, 1.2)
        assert (current > 0).all()
        assert gm[400] > 0  # 0.4 V, above threshold

        # junction leakage, flat in VG at 125 C
        assert (bulk < current).all()
        if temp == 125:
            assert 1e-13 < bulk.min() and bulk.max() < 1.01 * bulk.min()


def test_run_folder_emptied_first(real_run):
    _, folder, _ = real_run
    names = {path.name for path in folder.iterdir()}
    assert names == {".spiceinit", "sweep.sp", "sweep.log", "sweep_-40.txt", "sweep_27.txt", "sweep_125.txt"}


# CONTROL BLOCK ERRORS
def test_bad_wrdata_vector_fails(tmp_path):
    bad = characterise.DECK.replace("idrain gm ibulk\n", "idrain gm_missing ibulk\n")
    assert bad != characterise.DECK
    with pytest.raises(ZtcError, match=r"sg13_lv_nmos W/L 2/4 um nf 1 at tt: .*sweep\.log line \d+: Error: .*gm_missing"):
        characterise.run_one(RUN._replace(temps=(-40, 125)), tmp_path, bad)


def test_unknown_command_fails(tmp_path):
    bad = characterise.DECK.replace("* SWEEP EACH TEMPERATURE\n", "* SWEEP EACH TEMPERATURE\nfrobnicate\n")
    with pytest.raises(ZtcError, match=r"sweep\.log line \d+: frobnicate: no such command"):
        characterise.run_one(RUN._replace(temps=(-40,)), tmp_path, bad)


# TOLERANCES AND ITERATION LIMIT
def room_point(template, root):
    run = RUN._replace(temps=(27,))
    sweep = characterise.run_one(run, root, template)[27]
    n, _, is_a = gm_id_point(*channel(sweep, 27, run.label()), 27, run.label())
    return n, is_a


def test_n_and_is_against_tight_tolerances(tmp_path):
    reference = characterise.DECK.replace("abstol=1e-16 reltol=1e-5", "abstol=1e-18 reltol=1e-6 vntol=1e-9 gmin=1e-18")
    assert reference != characterise.DECK
    n, is_a = room_point(characterise.DECK, tmp_path / "deck")
    n_reference, is_reference = room_point(reference, tmp_path / "reference")
    assert n == pytest.approx(n_reference, rel=0.005)
    assert is_a == pytest.approx(is_reference, rel=0.01)


def test_stalled_point_fails_by_iteration_count(tmp_path):
    # The current of bstall flips sign with v(x), so there is no DC solution once VG passes 0.2 V.
    stall = "bstall x 0 i=v(g) > 0.2 ? (v(x) > 0 ? 1 : -1) : 0\nrstall x 0 1\n"
    bad = characterise.DECK.replace("vd d 0", stall + "vd d 0")
    assert bad != characterise.DECK
    with pytest.raises(ZtcError, match=r"at tt: a point did not converge in 100 Newton iterations, "
                                       r".*sweep\.log line \d+: doAnalyses: Too many iterations without convergence"):
        characterise.run_one(RUN._replace(temps=(27,)), tmp_path, bad)


@pytest.mark.parametrize("order", [1, -1])
def test_non_convergence_named_before_other_errors(order):
    lines = ["Error: The operating point could not be simulated successfully.",
             "doAnalyses: Too many iterations without convergence"]
    with pytest.raises(ZtcError, match="did not converge in 100 Newton iterations"):
        ngspice.check_log("\n".join(lines[::order]) + "\n", RUN.label(), "sweep.log", characterise.ITERATION_LIMIT)


# DAMAGED OUTPUT FILES
def test_synthetic_outputs_pass(tmp_path):
    write_outputs(tmp_path, TEMPS)
    assert sorted(characterise.read_run(tmp_path, RUN)) == list(TEMPS)


def test_missing_temperature_fails(tmp_path):
    write_outputs(tmp_path, (-40, 125))
    with pytest.raises(ZtcError, match=r"sweep_27\.txt for 27 C is missing"):
        characterise.read_run(tmp_path, RUN)


def test_short_file_fails(tmp_path):
    write_outputs(tmp_path, TEMPS)
    path = tmp_path / "sweep_125.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:400]))
    with pytest.raises(ZtcError, match=r"sweep_125\.txt holds 399 rows at 125 C, the sweep has 801"):
        characterise.read_run(tmp_path, RUN)


def test_file_cut_inside_a_line_fails(tmp_path):
    write_outputs(tmp_path, TEMPS)
    path = tmp_path / "sweep_27.txt"
    text = path.read_text()
    path.write_text(text[:text.index("\n", 5000) - 20])
    with pytest.raises(ZtcError, match=r"sweep_27\.txt line \d+: garbled row"):
        characterise.read_run(tmp_path, RUN)


def test_garbled_number_fails(tmp_path):
    write_outputs(tmp_path, TEMPS)
    path = tmp_path / "sweep_-40.txt"
    lines = path.read_text().splitlines()
    lines[99] = lines[99].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ZtcError, match=r"sweep_-40\.txt line 100: garbled row"):
        characterise.read_run(tmp_path, RUN)


# DAMAGED VIEW
VIEW = "w_um,l_um,fingers,temp_c,vg_v,id_a,gm_s,ib_a\n" + "".join(
    f"2,4,1,{temp},{vg},1e-06,2e-05,1e-12\n" for temp in (-40, 125) for vg in (0.1, 0.2, 0.3))


def test_view_reads_the_bulk_current(tmp_path):
    path = tmp_path / "view.csv"
    path.write_text(VIEW)
    vg, current, gm, bulk = characterise.read_sweeps(path)[2.0, 4.0, 1][125.0]
    assert list(bulk) == [1e-12] * 3 and list(current) == [1e-6] * 3


def test_view_missing_column_fails(tmp_path):
    path = tmp_path / "view.csv"
    path.write_text(VIEW.replace(",gm_s", ",gm"))
    with pytest.raises(ZtcError, match="line 1: column gm_s is missing"):
        characterise.read_sweeps(path)


def test_view_without_bulk_current_fails(tmp_path):
    # a view written before the deck measured the junction leakage
    path = tmp_path / "view.csv"
    path.write_text("\n".join(line.rsplit(",", 1)[0] for line in VIEW.splitlines()) + "\n")
    with pytest.raises(ZtcError, match="line 1: column ib_a is missing"):
        characterise.read_sweeps(path)


@pytest.mark.parametrize("text", ["", "1e-1x2", "nan"])
def test_view_garbled_bulk_current_fails(tmp_path, text):
    path = tmp_path / "view.csv"
    path.write_text(VIEW.replace("-40,0.2,1e-06,2e-05,1e-12", f"-40,0.2,1e-06,2e-05,{text}"))
    with pytest.raises(ZtcError, match="line 3: garbled row"):
        characterise.read_sweeps(path)


def test_view_garbled_number_fails(tmp_path):
    path = tmp_path / "view.csv"
    path.write_text(VIEW.replace("125,0.2,1e-06", "125,0.2,1e-0.6"))
    with pytest.raises(ZtcError, match="line 6: garbled row"):
        characterise.read_sweeps(path)


def test_view_short_temperature_fails(tmp_path):
    path = tmp_path / "view.csv"
    path.write_text(VIEW.replace("2,4,1,125,0.3,1e-06,2e-05,1e-12\n", ""))
    with pytest.raises(ZtcError, match="at 125 C has 2 points, the other temperatures have 3"):
        characterise.read_sweeps(path)


# BAD INPUTS
def test_unknown_kit_fails():
    with pytest.raises(ZtcError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ZtcError, match="kit folder .*ihp-sg13g2 is missing"):
        kit.pdk_root()


@pytest.mark.parametrize("devices, corners, size, message", [
    (["sg13_hv_nmos"], ["tt"], (2.0, 4.0, 1), "unknown device 'sg13_hv_nmos'"),
    (["sg13_lv_nmos"], ["typical"], (2.0, 4.0, 1), "unknown corner 'typical'"),
    (["sg13_lv_nmos"], ["tt"], (0.0, 4.0, 1), "W must be a positive length"),
    (["sg13_lv_nmos"], ["tt"], (2.0, -4.0, 1), "L must be a positive length"),
    (["sg13_lv_nmos"], ["tt"], (2.0, 4.0, 0), "fingers must be a whole number of at least 1"),
])
def test_bad_input_fails_before_any_run(tmp_path, devices, corners, size, message):
    with pytest.raises(ZtcError, match=message):
        characterise.characterise(devices, corners, [size], list(TEMPS), 2, tmp_path)
    assert not (tmp_path / "kit").exists()
