# Lists the violations in a KLayout DRC report and fails on any, or on a missing report.
import collections
import sys
import xml.etree.ElementTree as ElementTree

report = ElementTree.parse(sys.argv[1]).getroot()
if report.find("categories") is None:
    sys.exit(f"{sys.argv[1]}: not a KLayout report database")
counts = collections.Counter(item.findtext("category", "").strip("'") for item in report.iter("item"))
for rule, count in counts.most_common():
    print(f"{rule}: {count}")
print(f"DRC: {sum(counts.values())} violations in {sys.argv[1]}")
sys.exit(1 if counts else 0)
