import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUST_BIN = Path("/root/.cargo/bin")
# a PATH of the machine's system folders, none of which holds cargo
BARE_PATH = "/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin"


def make(*goals, **environment):
    env = {"PATH": BARE_PATH, "HOME": os.environ.get("HOME", "/nonexistent"), **environment}
    return subprocess.run(["make", "-n", "-B", *goals], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_bare_path_holds_no_cargo():
    assert not any((Path(folder) / "cargo").exists() for folder in BARE_PATH.split(":"))


def test_missing_cargo_stops_with_one_line(tmp_path):
    done = make("all", CARGO=str(tmp_path / "cargo"))
    assert done.returncode != 0
    assert "no Rust toolchain" in done.stderr
    assert str(tmp_path / "cargo") in done.stderr
    assert "apt-get install cargo" in done.stderr
    assert "build --release" not in done.stdout


def test_empty_cargo_stops(tmp_path):
    done = make("test", CARGO="")
    assert done.returncode != 0
    assert "no Rust toolchain" in done.stderr


def test_goals_without_weave_need_no_cargo(tmp_path):
    done = make("test-docs", CARGO=str(tmp_path / "cargo"))
    assert done.returncode == 0, done.stderr


def test_cargo_found_in_rust_bin_when_path_lacks_it():
    assert (RUST_BIN / "cargo").is_file(), "the machine's Rust toolchain is not in /root/.cargo/bin"
    done = make("target/release/weave")
    assert done.returncode == 0, done.stderr
    assert f"{RUST_BIN}/cargo build --release --locked" in done.stdout


def test_recipes_find_rustc_beside_cargo():
    # rustup's cargo proxy fails with "could not execute process `rustc -vV`" where rustc is not on PATH
    probe = "toolchain-probe: ; @$(CARGO) --version && rustc --version"
    env = {"PATH": BARE_PATH, "HOME": os.environ.get("HOME", "/nonexistent")}
    done = subprocess.run(["make", "--eval", probe, "toolchain-probe"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "cargo " in done.stdout and "rustc " in done.stdout
