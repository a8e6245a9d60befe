
# An export of a command that beta does not have.
namespace eval zibel::beta {namespace export gone}
