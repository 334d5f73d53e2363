def control_lines(deck, first, last):
    """Lines of a deck's control section from the one starting with `first` up to the one starting with `last`."""
    lines = deck.read_text().splitlines()
    begin = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index, line in enumerate(lines) if index > begin and line.startswith(last))
    return lines[begin:end]
