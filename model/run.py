"""Model bench: characterise the transistors, then the model's SFDR"""
import sys

from measure import waves
from model import characterise, simulate


def main():
    folder = waves.run_dir()
    parameters = characterise.from_signoff(folder)
    for name, value in characterise.figures(parameters).items():
        print(f"{name} = {value:.6g}")
    characterise.write_parameters(folder / "model.params", parameters)
    print("model: running the tone on Icarus", flush=True)
    binary = simulate.compile_model(folder)
    value, spur = simulate.tone(folder, binary, folder / "model.params")
    print(f"sfdr_spur_bin = {spur}")
    print(f"sfdr_dbc = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
