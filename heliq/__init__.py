"""Heliq: generator, sizing and sign-off for a tunable current-mode VHF lowpass biquad on SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
