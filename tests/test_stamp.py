import json

from sevrx.characterise import stamp

RUN = "make params on commit 1234abc, signoff sim of the model bench at tt"


def test_run_heads_the_copy(tmp_path):
    source = tmp_path / "params.json"
    source.write_text(json.dumps({"generator": "python3 -m sevrx.characterise (corner tt)", "corner": "tt",
                                  "lsb_v": 0.0021}))
    target = tmp_path / "params_tt.json"
    assert stamp.main([str(source), str(target), RUN]) == 0
    data = json.loads(target.read_text())
    assert list(data)[:3] == ["run", "generator", "corner"]
    assert data["run"] == RUN and data["lsb_v"] == 0.0021


def test_older_run_is_replaced(tmp_path):
    text = stamp.stamped(json.dumps({"run": "old", "generator": "g", "corner": "tt"}), RUN)
    data = json.loads(text)
    assert data["run"] == RUN and list(data).count("run") == 1


def test_missing_garbled_or_unnamed_input_fails(tmp_path):
    target = tmp_path / "out.json"
    assert stamp.main([str(tmp_path / "none.json"), str(target), RUN]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generator": "g", "corner": ')
    assert stamp.main([str(garbled), str(target), RUN]) == 1
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"corner": "tt"}))
    assert stamp.main([str(other), str(target), RUN]) == 1
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"generator": "g", "corner": "tt"}))
    assert stamp.main([str(good), str(target), " "]) == 1
    assert stamp.main([str(good), str(target)]) == 2
    assert not target.exists()
