"""Analog layout primitives and the capacitive sensor front end built from them."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
