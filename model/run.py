"""Model bench: characterise the transistors, then the model's SFDR"""
import sys

from measure import waves
from model import characterise, simulate


def main():
    folder = waves.run_dir()
    params, _ = characterise.parameters_from_signoff(folder)
    print("model: running the tone on Icarus", flush=True)
    binary = simulate.compile_model(folder)
    value, spur = simulate.tone(folder, binary, params)
    print(f"sfdr_spur_bin = {spur}")
    print(f"sfdr_dbc = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
