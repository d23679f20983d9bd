"""TOML file to JSON on stdout for lewtrim; any fault is one line with exit status 3."""
import json
import re
import sys

try:
    import tomllib
except ImportError:
    print("python3 3.11 or later is needed for tomllib")
    sys.exit(3)


def fail(message):
    print(message)
    sys.exit(3)


try:
    with open(sys.argv[1], "rb") as stream:
        data = tomllib.load(stream)
    with open(sys.argv[1], encoding="utf-8") as stream:
        text = stream.read().splitlines()
except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
    fail(error)

# TOML refuses a key twice in one table, but two entries of an array of tables may share a name,
# and whoever looks the name up would see only one of them
lines = {}
table = None
for number, line in enumerate(text, 1):
    header = re.match(r"\s*\[\[\s*([\w.]+)\s*\]\]", line)
    if header:
        table = header.group(1)
    elif re.match(r"\s*\[", line):
        table = None
    named = re.match(r'\s*name\s*=\s*"([^"]*)"', line)
    if named and table:
        lines.setdefault((table, named.group(1)), []).append(number)
for (table, name), numbers in lines.items():
    if len(numbers) > 1:
        fail(f"[[{table}]] {name} on lines {numbers[0]} and {numbers[1]}")

for row in data.get("spec", []):
    low, high = row.get("min"), row.get("max")
    if isinstance(low, (int, float)) and isinstance(high, (int, float)) and low > high:
        fail(f"row {row.get('name')}: min {low} is above max {high}")

print(json.dumps(data))
