# Packet workload replay
import argparse
import random
import sys
import time

from issra import model

PERIOD_NS = 50.0


def payload_words(count, seed):
    """Random 16-bit payload words from a fixed seed."""
    generator = random.Random(seed)
    return [generator.randrange(0x10000) for _ in range(count)]


def word_masks(pattern, count):
    """A byte mask for each of count words, the pattern repeated from the first word."""
    if not pattern:
        raise model.ModelError("the byte mask pattern is empty")
    for mask in pattern:
        model.lane_bits(mask)
    return [pattern[index % len(pattern)] for index in range(count)]


def summary(parameters, words, preamble_words, masks=None):
    """Replay one packet and return its figures, per word and in total."""
    count = len(words)
    if masks is None:
        masks = [model.WHOLE_WORD] * count
    rising, falling, _ = parameters.access()
    result = model.replay(words, parameters.read, PERIOD_NS, write=parameters.write,
                          timing=(rising.mean_ns, falling.mean_ns), masks=masks)
    preamble = result.read_pj[1:preamble_words]
    payload = result.read_pj[preamble_words:]
    return {
        "words": count,
        "bytes_written_per_word": sum(bin(mask).count("1") for mask in masks) / count,
        "read_pj_per_word": sum(result.read_pj) / count,
        "write_pj_per_word": sum(result.write_pj) / count,
        "preamble_read_pj_per_word": sum(preamble) / len(preamble) if preamble else float("nan"),
        "payload_read_pj_per_word": sum(payload) / len(payload) if payload else float("nan"),
        "total_nj": result.total_pj * 1e-3,
        "slowest_access_ns": max(result.access_ns),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="replay a packet through the read and write model")
    parser.add_argument("parameters", help="model.json written by the model bench")
    parser.add_argument("--preamble-word", type=lambda text: int(text, 0), default=0xAAAA)
    parser.add_argument("--preamble-words", type=int, default=32)
    parser.add_argument("--payload-words", type=int, default=1968)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--masks", type=mask_pattern, default=[model.WHOLE_WORD],
                        help="byte masks of successive writes, comma-separated and repeated over the packet "
                             "(bit 0 writes DA[7:0], bit 1 DA[15:8]; default 3, whole words)")
    options = parser.parse_args(arguments)

    try:
        parameters = model.load_parameters(options.parameters)
        words = model.packet(options.preamble_word, options.preamble_words,
                             payload_words(options.payload_words, options.seed))
        _require_words(words)
        masks = word_masks(options.masks, len(words))
        print(f"replaying {len(words)} words at {parameters.corner}, byte masks "
              f"{','.join(str(mask) for mask in options.masks)}", flush=True)
        start = time.process_time()
        figures = summary(parameters, words, options.preamble_words, masks)
        used = time.process_time() - start
    except model.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"replay took {used:.3f} s of CPU", flush=True)
    return 0


def mask_pattern(text):
    try:
        return [int(mask, 0) for mask in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of byte masks") from None


def _require_words(words):
    if len(words) < 2:
        raise model.ModelError("a packet needs at least two words")


if __name__ == "__main__":
    sys.exit(main())
