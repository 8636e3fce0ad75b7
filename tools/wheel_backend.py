"""The build backend that pip calls to install sielay from its source tree (PEP 517).

It writes a pure-Python wheel of the sielay package, its templates and its data, with the metadata
and the console entry of pyproject.toml, using the standard library only, so that `pip install .`
needs nothing from a package registry beyond the dependencies that sielay imports.
"""

import base64
import csv
import hashlib
import io
import tomllib
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = "sielay"
SUFFIXES = (".py", ".j2", ".csv")


def _project():
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]


def _metadata(project):
    lines = ["Metadata-Version: 2.1", f"Name: {project['name']}", f"Version: {project['version']}",
             f"Summary: {project['description']}", f"Requires-Python: {project['requires-python']}"]
    lines += [f"Requires-Dist: {dependency}" for dependency in project.get("dependencies", [])]
    for extra, dependencies in project.get("optional-dependencies", {}).items():
        lines.append(f"Provides-Extra: {extra}")
        lines += [f'Requires-Dist: {dependency}; extra == "{extra}"' for dependency in dependencies]
    return "\n".join(lines) + "\n"


def _files():
    for path in sorted((ROOT / PACKAGE).rglob("*")):
        if path.is_file() and path.suffix in SUFFIXES and "__pycache__" not in path.parts:
            yield path.relative_to(ROOT).as_posix(), path.read_bytes()


def _record_hash(data):
    return "sha256=" + base64.urlsafe_b64encode(hashlib.sha256(data).digest()).rstrip(b"=").decode()


def get_requires_for_build_wheel(config_settings=None):
    return []


def prepare_metadata_for_build_wheel(metadata_directory, config_settings=None):
    project = _project()
    info = Path(metadata_directory) / f"{project['name']}-{project['version']}.dist-info"
    info.mkdir(parents=True, exist_ok=True)
    for name, text in _dist_info(project).items():
        (info / name).write_text(text)
    return info.name


def _dist_info(project):
    scripts = project.get("scripts", {})
    entry = "[console_scripts]\n" + "".join(f"{name} = {target}\n" for name, target in scripts.items())
    wheel = "Wheel-Version: 1.0\nGenerator: sielay tools/wheel_backend.py\nRoot-Is-Purelib: true\nTag: py3-none-any\n"
    return {"METADATA": _metadata(project), "WHEEL": wheel, "entry_points.txt": entry}


def build_wheel(wheel_directory, config_settings=None, metadata_directory=None):
    project = _project()
    name = f"{project['name']}-{project['version']}-py3-none-any.whl"
    info = f"{project['name']}-{project['version']}.dist-info"
    entries = list(_files()) + [(f"{info}/{file}", text.encode()) for file, text in _dist_info(project).items()]
    record = io.StringIO()
    writer = csv.writer(record, lineterminator="\n")
    with zipfile.ZipFile(Path(wheel_directory) / name, "w", zipfile.ZIP_DEFLATED) as archive:
        for path, data in entries:
            archive.writestr(path, data)
            writer.writerow((path, _record_hash(data), len(data)))
        writer.writerow((f"{info}/RECORD", "", ""))
        archive.writestr(f"{info}/RECORD", record.getvalue())
    return name
