# Study outputs and the configuration digest
import contextlib
import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path

from . import kit, modelfile
from .config import project_root
from .errors import BusyError

STAGING = ".staging"
LOCKS = ".locks"


def configuration_digest(config, root=None):
    """SHA-256 of the resolved configuration, the content of its model sections and the cell descriptions."""
    root = Path(root or project_root())
    settled = {
        "model_file": str(config.model_file),
        "model_sections": {section: modelfile.file_digest(str(config.model_file), section) for section in config.sections},
        "cell_descriptions": hashlib.sha256((root / "cells" / f"{kit.LIBRARY}.toml").read_bytes()).hexdigest(),
        "sections": config.sections,
        "supplies": config.supplies,
        "temperatures": config.temperatures,
        "options": config.options,
        "ngbehavior": config.ngbehavior,
        "cells": config.cells,
        "lib_corners": config.lib_corners,
        "max_instances": config.max_instances,
        "devices": config.devices,
        "depths": config.depths,
        "stack_temperatures": config.stack_temperatures,
        "max_devices": config.max_devices,
        "table_rounds": config.table_rounds,
        "table_lines": config.table_lines,
        "table_points_per_deck": config.table_points_per_deck,
        "playback_draws": config.playback_draws,
        "playback_seed": config.playback_seed,
    }
    return hashlib.sha256(json.dumps(settled, sort_keys=True).encode()).hexdigest()


class Outputs:
    """The build folders that one study owns.

    The folders are removed before the study runs, and the study writes into a staging copy of each. The copies
    replace the folders only when the study leaves without an exception, so a failed or interrupted study leaves
    none of its outputs behind. The study and each of its folders are locked first, so that a second run in the
    same tree is refused before it removes anything.
    """

    def __init__(self, study, folders, root=None):
        self.build = Path(root or project_root()) / "build"
        self.study = study
        self.folders = tuple(folders)
        self.staging = self.build / STAGING / study
        self.locks = []

    def lock(self, name):
        """Lock build/.locks/NAME.lock without waiting and return None, or return the study and process of the
        run that holds it, as far as that run has written them."""
        folder = self.build / LOCKS
        folder.mkdir(parents=True, exist_ok=True)
        handle = os.open(folder / f"{name}.lock", os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            words = os.pread(handle, 200, 0).decode(errors="replace").split()
            os.close(handle)
            return tuple(words) if len(words) == 2 else ("", "")
        self.locks.append(handle)
        os.ftruncate(handle, 0)
        os.pwrite(handle, f"{self.study} {os.getpid()}\n".encode(), 0)
        return None

    def release(self):
        while self.locks:
            os.close(self.locks.pop())

    def __enter__(self):
        # A study that owns no folder, such as a signoff bench, leaves build/ alone and may run twice at once
        if not self.folders:
            return self
        try:
            # Lock the study, then each folder, before anything is removed
            holder = self.lock(f"study-{self.study}")
            if holder:
                process = f" (process {holder[1]})" if holder[1] else ""
                raise BusyError(f"another pileguard {self.study} is running in this tree{process}")
            for name in self.folders:
                holder = self.lock(f"folder-{name}")
                if holder:
                    other = f"pileguard {holder[0]} (process {holder[1]})" if holder[1] else "another run"
                    raise BusyError(f"build/{name} is in use by {other}")

            for name in self.folders:
                shutil.rmtree(self.build / name, ignore_errors=True)
                if (self.build / name).exists():
                    raise OSError(f"cannot remove the earlier outputs in {self.build / name}")
            shutil.rmtree(self.staging, ignore_errors=True)
            self.staging.mkdir(parents=True)
        except BaseException:
            self.release()
            raise
        return self

    def folder(self, name):
        """The staging copy of one owned folder, created on first use."""
        if name not in self.folders:
            raise ValueError(f"build/{name} is not an output of this study")
        path = self.staging / name
        path.mkdir(exist_ok=True)
        return path

    def final(self, path):
        """Where a staged file will stand once the study succeeds, for messages."""
        return self.build / Path(path).relative_to(self.staging)

    def __exit__(self, kind, value, trace):
        if not self.folders:
            return False
        try:
            if kind is None:
                for name in self.folders:
                    if (self.staging / name).is_dir():
                        os.replace(self.staging / name, self.build / name)
        finally:
            shutil.rmtree(self.staging, ignore_errors=True)
            # Leave build/.staging in place when another study has just staged into it
            with contextlib.suppress(OSError):
                if not any(self.staging.parent.iterdir()):
                    self.staging.parent.rmdir()
            self.release()
        return False
