# Study outputs and the configuration digest
import hashlib
import json
import os
import shutil
from pathlib import Path

from . import kit, modelfile
from .config import project_root

STAGING = ".staging"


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
    }
    return hashlib.sha256(json.dumps(settled, sort_keys=True).encode()).hexdigest()


class Outputs:
    """The build folders that one study owns.

    The folders are removed before the study runs, and the study writes into a staging copy of each. The copies
    replace the folders only when the study leaves without an exception, so a failed or interrupted study leaves
    none of its outputs behind.
    """

    def __init__(self, study, folders, root=None):
        self.build = Path(root or project_root()) / "build"
        self.folders = tuple(folders)
        self.staging = self.build / STAGING / study

    def __enter__(self):
        for name in self.folders:
            shutil.rmtree(self.build / name, ignore_errors=True)
            if (self.build / name).exists():
                raise OSError(f"cannot remove the earlier outputs in {self.build / name}")
        shutil.rmtree(self.staging, ignore_errors=True)
        self.staging.mkdir(parents=True)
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
        try:
            if kind is None:
                for name in self.folders:
                    if (self.staging / name).is_dir():
                        os.replace(self.staging / name, self.build / name)
        finally:
            shutil.rmtree(self.staging, ignore_errors=True)
            if self.staging.parent.is_dir() and not any(self.staging.parent.iterdir()):
                self.staging.parent.rmdir()
        return False
