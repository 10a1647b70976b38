import sys

from model.loop import LoopParameters

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.plan OUTPUT.json")
    LoopParameters.plan().save(sys.argv[1])
